Sizing
======

.. This page and its plots are written by ``pamkit size --explore`` (pamkit/sizing/explore.py); edit the generator, not the page.

The half-circuit model of the folded cascode (pamkit/sizing/model.py) is evaluated on random points of the design space in designs/ota-space.toml. Each point is sized and centred at tt and 27 C and then evaluated on all nine corner tables at 1.14 and 1.26 V with its widths held, every device at the current that its mirror copies there (doc/model.rst). The output common mode is at VDD/2 and the input common mode at 0.2 V at 1.14 V, because the benches set it by a series source of -0.37 V from each output to the opposite input. A point's figure is its worst over the corners and supplies.

Every number on this page was made by ``pamkit size --explore`` at commit 77bb8fb. It drew 1000000 points in 288 s and kept 617 that every corner could bias.

Rejections
----------

A point is counted under the first check it fails: at the design corner while it is sized, then at each corner in the order of the table.

.. list-table::
   :header-rows: 1

   * - check
     - points
   * - ``tt_27_1.14: cmfb common mode``
     - 365291
   * - ``tt_27_1.14: sink saturation``
     - 93938
   * - ``design: input sized``
     - 89021
   * - ``tt_125_1.14: cmfb common mode``
     - 45300
   * - ``tt_-40_1.14: cmfb common mode``
     - 42928
   * - ``design: bottom sized``
     - 39654
   * - ``tt_125_1.14: bottom_bias saturation``
     - 37320
   * - ``tt_27_1.14: leg_bottom saturation``
     - 31601
   * - ``tt_125_1.14: source_replica saturation``
     - 29716
   * - ``tt_27_1.14: tail saturation``
     - 21418
   * - ``tt_27_1.14: top saturation``
     - 17824
   * - ``tt_125_1.14: bottom_replica saturation``
     - 16929
   * - ``tt_27_1.14: leg_cascode saturation``
     - 15733
   * - ``tt_27_1.26: cmfb common mode``
     - 14649
   * - ``tt_125_1.14: source saturation``
     - 13534
   * - ``tt_-40_1.14: sink saturation``
     - 13340
   * - ``tt_125_1.14: input saturation``
     - 13324
   * - ``tt_27_1.14: sink_replica saturation``
     - 13054
   * - ``tt_125_1.14: correction saturation``
     - 8493
   * - ``ss_-40_1.14: cmfb common mode``
     - 7782
   * - ``ss_125_1.14: cmfb common mode``
     - 6843
   * - ``tt_27_1.14: source saturation``
     - 6268
   * - ``tt_125_1.14: top_bias saturation``
     - 5806
   * - ``tt_-40_1.14: sink_replica saturation``
     - 5760
   * - ``tt_-40_1.14: tail saturation``
     - 4902
   * - 79 other checks
     - 38955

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
     - 141
     - 282
   * - ``ugf``
     - 0.05
     - 18
     - 37
   * - ``pm``
     - 5
     - 502
     - 541
   * - ``cmfb_pm``
     - 10
     - 72
     - 183
   * - ``supply_current``
     - 0.05
     - 405
     - 596
   * - ``offset``
     - 0.25
     - 182
     - 286
   * - ``cm_error``
     - 0.005
     - 0
     - 617

Points that meet every row: 0 with the margin, 3 at the limit.

Of the points that meet every row at its limit, these miss the margin of each row:

.. list-table::
   :header-rows: 1

   * - row
     - points short of the margin
   * - ``dc_gain``
     - 2
   * - ``ugf``
     - 2
   * - ``pm``
     - 0
   * - ``cmfb_pm``
     - 3
   * - ``supply_current``
     - 1
   * - ``offset``
     - 3
   * - ``cm_error``
     - 3

Pareto sets
-----------

The Pareto set holds the points that meet every row with the margin and that no other such point beats in supply current, offset, area and phase margin together. The same set is also taken over the points that meet every row at its limit, for the refinement in ngspice when the first is empty. build/sizing/pareto.npz holds both, the second under names that start with ``limit_``. Each figure below is the worst over the corners, with its corner.

Set with the margins: 0 points.

Set at the limits: 3 points.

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
     - 140 (``ff_125_1.26``)
     - 4.58 (``ff_-40_1.26``)
     - 2.19e+04 (``tt_27_1.14``)
     - 71.1 (``ss_-40_1.26``)
     - 20.8 (``ss_125_1.14``)
     - 54.5 (``ff_125_1.14``)
     - 45.9 (``ss_-40_1.14``)
     - -6.79 (``ss_125_1.14``)
     - 19.8 (``ss_125_1.14``)
   * - 2
     - 137 (``ff_125_1.26``)
     - 5.15 (``ff_-40_1.26``)
     - 1.34e+04 (``tt_27_1.14``)
     - 67.7 (``ss_-40_1.26``)
     - 20.2 (``ff_125_1.14``)
     - 50.8 (``ff_125_1.14``)
     - 45.5 (``ss_-40_1.14``)
     - 6.06 (``ff_-40_1.26``)
     - 19.4 (``ff_-40_1.26``)
   * - 3
     - 145 (``ff_125_1.26``)
     - 4.51 (``ff_-40_1.26``)
     - 2.39e+04 (``tt_27_1.14``)
     - 82.5 (``ss_-40_1.26``)
     - 21.3 (``ff_125_1.14``)
     - 51.8 (``ff_125_1.14``)
     - 46 (``ss_-40_1.14``)
     - -5.86 (``ss_125_1.14``)
     - 18.7 (``ff_-40_1.26``)


Design charts
-------------

Each kept point is drawn at its worst unity-gain frequency and its worst DC gain or supply current, coloured by the first binding row it misses.

.. figure:: sizing/gain_against_ugf.png

.. figure:: sizing/current_against_ugf.png

