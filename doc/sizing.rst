Sizing
======

.. This page and its plots are written by ``pamkit size --explore`` (pamkit/sizing/explore.py); edit the generator, not the page.

The half-circuit model of the folded cascode (pamkit/sizing/model.py) is evaluated on random points of the design space in designs/ota-space.toml. Each point is sized and centred at tt and 27 C and then evaluated on all nine corner tables at 1.14 and 1.26 V with its widths held, every device at the current that its mirror copies there (doc/model.rst). The output common mode is at VDD/2 and the input common mode at 0.2 V at 1.14 V, because the benches set it by a series source of -0.37 V from each output to the opposite input. A point's figure is its worst over the corners and supplies.

Every number on this page was made by ``pamkit size --explore`` at commit 20c67c0. It drew 1000000 points in 221 s and kept 3677 that every corner could bias.

Rejections
----------

A point is counted under the first check it fails: at the design corner while it is sized, then at each corner in the order of the table.

.. list-table::
   :header-rows: 1

   * - check
     - points
   * - ``tt_27_1.14: sink saturation``
     - 126804
   * - ``tt_125_1.14: cmfb common mode``
     - 88624
   * - ``tt_125_1.14: bottom_bias saturation``
     - 86724
   * - ``tt_27_1.14: cmfb common mode``
     - 80757
   * - ``tt_125_1.14: source_replica saturation``
     - 71085
   * - ``design: input sized``
     - 61563
   * - ``design: bottom sized``
     - 41004
   * - ``tt_125_1.14: input saturation``
     - 37151
   * - ``tt_125_1.14: bottom_replica saturation``
     - 32355
   * - ``tt_27_1.14: leg_bottom saturation``
     - 27069
   * - ``tt_125_1.14: source saturation``
     - 26305
   * - ``ss_125_1.14: cmfb common mode``
     - 25812
   * - ``tt_-40_1.14: sink saturation``
     - 24832
   * - ``tt_27_1.14: sink_replica saturation``
     - 24600
   * - ``tt_-40_1.14: cmfb common mode``
     - 21183
   * - ``tt_27_1.14: leg_cascode saturation``
     - 20396
   * - ``tt_125_1.14: correction saturation``
     - 18435
   * - ``tt_27_1.14: tail saturation``
     - 16196
   * - ``tt_27_1.14: top saturation``
     - 15827
   * - ``tt_-40_1.14: tail saturation``
     - 12339
   * - ``tt_125_1.14: top_bias saturation``
     - 11246
   * - ``tt_27_1.26: cmfb common mode``
     - 11215
   * - ``tt_-40_1.14: sink_replica saturation``
     - 10328
   * - ``ss_-40_1.14: cmfb common mode``
     - 10201
   * - ``tt_125_1.14: tail_replica saturation``
     - 9674
   * - 86 other checks
     - 84598

Rows met
--------

Points among the kept ones whose worst figure meets each row, with the margin of the design space and at the row's limit. The row cm_error holds the common-mode error plus three sigma of its mismatch (``cm_spread``), and its margin is taken off the 20 mV at which the benches withhold a figure.

.. list-table::
   :header-rows: 1

   * - row
     - margin
     - with the margin
     - at the limit
   * - ``dc_gain``
     - 3
     - 665
     - 1568
   * - ``ugf``
     - 0.05
     - 122
     - 257
   * - ``pm``
     - 5
     - 2877
     - 3158
   * - ``cmfb_pm``
     - 10
     - 343
     - 977
   * - ``supply_current``
     - 0.05
     - 2491
     - 3590
   * - ``offset``
     - 0.25
     - 933
     - 1438
   * - ``cm_error``
     - 0.005
     - 0
     - 3677

Points that meet every row: 0 with the margin, 21 at the limit.

Of the points that meet every row at its limit, these miss the margin of each row:

.. list-table::
   :header-rows: 1

   * - row
     - points short of the margin
   * - ``dc_gain``
     - 17
   * - ``ugf``
     - 9
   * - ``pm``
     - 1
   * - ``cmfb_pm``
     - 19
   * - ``supply_current``
     - 9
   * - ``offset``
     - 17
   * - ``cm_error``
     - 21

Points that meet every row with a part of each margin:

.. list-table::
   :header-rows: 1

   * - part of each margin
     - points
   * - 0
     - 21
   * - 0.1
     - 11
   * - 0.2
     - 4
   * - 0.3
     - 1
   * - 0.5
     - 0
   * - 0.75
     - 0
   * - 1
     - 0

Pareto sets
-----------

The Pareto set holds the points that meet every row with the margin and that no other such point beats in supply current, offset, area and phase margin together. The same set is also taken over the points that meet every row at its limit, for the refinement in ngspice when the first is empty. build/sizing/pareto.npz holds both, the second under names that start with ``limit_``. Each figure below is the worst over the corners, with its corner.

Set with the margins: 0 points.

Set at the limits: 8 points.

.. list-table::
   :header-rows: 1

   * - point
     - ``supply_current`` (uA)
     - ``offset`` (mV)
     - ``area`` (um2)
     - ``pm`` (deg)
     - ``ugf`` (MHz)
     - ``dc_gain`` (dB)
     - ``cmfb_pm`` (deg)
     - ``cm_error`` (mV)
     - ``cm_spread`` (mV)
   * - 1
     - 136 (``ff_125_1.26``)
     - 5.83 (``ff_125_1.14``)
     - 4.81e+04 (``tt_27_1.14``)
     - 85.7 (``ss_-40_1.26``)
     - 20.6 (``ff_125_1.14``)
     - 53.3 (``ff_125_1.14``)
     - 51.5 (``ss_-40_1.14``)
     - -4.62 (``ss_125_1.14``)
     - 19.4 (``ss_125_1.14``)
   * - 2
     - 131 (``ff_125_1.26``)
     - 4.17 (``ff_-40_1.26``)
     - 2.11e+04 (``tt_27_1.14``)
     - 81.4 (``ss_-40_1.14``)
     - 20.6 (``ff_125_1.14``)
     - 51.3 (``ff_125_1.14``)
     - 48.5 (``ss_125_1.14``)
     - -6.73 (``ss_125_1.14``)
     - 18.9 (``ff_-40_1.26``)
   * - 3
     - 140 (``ff_125_1.26``)
     - 3.47 (``ff_-40_1.26``)
     - 2.9e+04 (``tt_27_1.14``)
     - 70.6 (``ss_-40_1.26``)
     - 20.1 (``ff_125_1.14``)
     - 51 (``ff_125_1.14``)
     - 47.3 (``ss_27_1.14``)
     - -8.26 (``ss_125_1.14``)
     - 20 (``ss_125_1.14``)
   * - 4
     - 135 (``ff_125_1.26``)
     - 4.72 (``ff_-40_1.26``)
     - 1.61e+04 (``tt_27_1.14``)
     - 81 (``ss_-40_1.26``)
     - 21.3 (``ss_125_1.14``)
     - 51.2 (``ff_125_1.14``)
     - 52.8 (``ss_-40_1.14``)
     - 6.08 (``ff_-40_1.26``)
     - 19.6 (``ff_-40_1.26``)
   * - 5
     - 145 (``ff_125_1.26``)
     - 4.23 (``ff_-40_1.26``)
     - 4.35e+04 (``tt_27_1.14``)
     - 81.7 (``ss_-40_1.26``)
     - 21.7 (``ss_125_1.14``)
     - 54.2 (``ff_125_1.14``)
     - 46.4 (``ss_125_1.14``)
     - 6.45 (``ff_-40_1.26``)
     - 18.8 (``ff_-40_1.26``)
   * - 6
     - 135 (``ff_125_1.26``)
     - 5.13 (``ff_-40_1.26``)
     - 2.23e+04 (``tt_27_1.14``)
     - 83.4 (``ss_-40_1.14``)
     - 20.9 (``ss_125_1.14``)
     - 51.2 (``ff_125_1.14``)
     - 52.1 (``ss_125_1.14``)
     - 5.66 (``ff_-40_1.26``)
     - 18.2 (``ff_-40_1.26``)
   * - 7
     - 143 (``ff_125_1.26``)
     - 5.72 (``ff_27_1.26``)
     - 1.9e+04 (``tt_27_1.14``)
     - 81.9 (``ss_-40_1.26``)
     - 22.4 (``ff_125_1.14``)
     - 51.7 (``ff_125_1.14``)
     - 51.4 (``ss_-40_1.14``)
     - 6.18 (``ff_-40_1.26``)
     - 19.1 (``ff_-40_1.26``)
   * - 8
     - 143 (``ff_125_1.26``)
     - 4.79 (``ff_-40_1.26``)
     - 1.98e+04 (``tt_27_1.14``)
     - 82 (``ss_-40_1.26``)
     - 21.2 (``ss_125_1.14``)
     - 51.9 (``ff_125_1.14``)
     - 45.2 (``ss_125_1.14``)
     - -7.23 (``ss_125_1.14``)
     - 19.9 (``tt_125_1.14``)


Design charts
-------------

Each kept point is drawn at its worst unity-gain frequency and its worst DC gain or supply current, coloured by the first binding row it misses.

.. figure:: sizing/gain_against_ugf.png

.. figure:: sizing/current_against_ugf.png

Schematic
---------

``pamkit size --choose`` writes the point of the Pareto set with the greatest least part of its margins to designs/ota.toml, and the worst figure of each row that its schematic gives over the corners, with its corner and the run that made it, is on doc/block.rst, section Results.

