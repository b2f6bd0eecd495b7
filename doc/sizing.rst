Sizing
======

.. This page and its plots are written by ``pamkit size --explore`` (pamkit/sizing/explore.py); edit the generator, not the page.

The half-circuit model of the folded cascode (pamkit/sizing/model.py) is evaluated on random points of the design space in designs/ota-space.toml. Each point is sized and centred at tt and 27 C and then evaluated on all nine corner tables at 1.14 and 1.26 V with its widths held, every device at the current that its mirror copies there (doc/model.rst). The output common mode is at VDD/2 and the input common mode at 0.2 V at 1.14 V, because the benches set it by a series source of -0.37 V from each output to the opposite input. A point's figure is its worst over the corners and supplies.

Every number on this page was made by ``pamkit size --explore`` at commit 06ea706. It drew 1000000 points in 227 s and kept 1831 that every corner could bias.

Rejections
----------

A point is counted under the first check it fails: at the design corner while it is sized, then at each corner in the order of the table.

.. list-table::
   :header-rows: 1

   * - check
     - points
   * - ``tt_27_1.14: cmfb common mode``
     - 230306
   * - ``tt_27_1.14: sink saturation``
     - 93938
   * - ``design: input sized``
     - 89021
   * - ``tt_-40_1.14: cmfb common mode``
     - 60580
   * - ``tt_125_1.14: cmfb common mode``
     - 57545
   * - ``tt_125_1.14: source_replica saturation``
     - 51510
   * - ``tt_125_1.14: bottom_bias saturation``
     - 50071
   * - ``design: bottom sized``
     - 39654
   * - ``tt_27_1.14: leg_bottom saturation``
     - 31601
   * - ``tt_125_1.14: bottom_replica saturation``
     - 21748
   * - ``tt_125_1.14: input saturation``
     - 21540
   * - ``tt_27_1.14: tail saturation``
     - 21418
   * - ``tt_-40_1.14: sink saturation``
     - 18831
   * - ``tt_27_1.14: top saturation``
     - 17824
   * - ``tt_125_1.14: source saturation``
     - 17774
   * - ``tt_27_1.26: cmfb common mode``
     - 17618
   * - ``tt_27_1.14: leg_cascode saturation``
     - 15733
   * - ``ss_-40_1.14: cmfb common mode``
     - 14359
   * - ``tt_27_1.14: sink_replica saturation``
     - 13054
   * - ``ss_125_1.14: cmfb common mode``
     - 11470
   * - ``tt_125_1.14: correction saturation``
     - 10219
   * - ``tt_-40_1.14: tail saturation``
     - 8557
   * - ``tt_-40_1.14: sink_replica saturation``
     - 8188
   * - ``tt_125_1.14: top_bias saturation``
     - 7763
   * - ``tt_27_1.14: source saturation``
     - 6268
   * - 85 other checks
     - 61579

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
     - 364
     - 773
   * - ``ugf``
     - 0.05
     - 46
     - 99
   * - ``pm``
     - 5
     - 1480
     - 1617
   * - ``cmfb_pm``
     - 10
     - 356
     - 736
   * - ``supply_current``
     - 0.05
     - 1081
     - 1724
   * - ``offset``
     - 0.25
     - 557
     - 857
   * - ``cm_error``
     - 0.005
     - 0
     - 1831

Points that meet every row: 0 with the margin, 10 at the limit.

Of the points that meet every row at its limit, these miss the margin of each row:

.. list-table::
   :header-rows: 1

   * - row
     - points short of the margin
   * - ``dc_gain``
     - 7
   * - ``ugf``
     - 6
   * - ``pm``
     - 0
   * - ``cmfb_pm``
     - 9
   * - ``supply_current``
     - 3
   * - ``offset``
     - 7
   * - ``cm_error``
     - 10

Pareto sets
-----------

The Pareto set holds the points that meet every row with the margin and that no other such point beats in supply current, offset, area and phase margin together. The same set is also taken over the points that meet every row at its limit, for the refinement in ngspice when the first is empty. build/sizing/pareto.npz holds both, the second under names that start with ``limit_``. Each figure below is the worst over the corners, with its corner.

Set with the margins: 0 points.

Set at the limits: 9 points.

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
     - 4.39 (``ff_125_1.26``)
     - 4.53e+04 (``tt_27_1.14``)
     - 81.8 (``ss_-40_1.26``)
     - 20 (``ss_125_1.14``)
     - 52.2 (``ff_125_1.14``)
     - 53.3 (``ss_-40_1.14``)
     - -7.11 (``ss_125_1.14``)
     - 19 (``ss_125_1.14``)
   * - 2
     - 140 (``ff_125_1.26``)
     - 4.58 (``ff_-40_1.26``)
     - 2.19e+04 (``tt_27_1.14``)
     - 71.1 (``ss_-40_1.26``)
     - 20.8 (``ss_125_1.14``)
     - 54.5 (``ff_125_1.14``)
     - 45.9 (``ss_-40_1.14``)
     - -6.79 (``ss_125_1.14``)
     - 18.6 (``ss_125_1.14``)
   * - 3
     - 134 (``ff_125_1.26``)
     - 5.58 (``ff_-40_1.26``)
     - 2.78e+04 (``tt_27_1.14``)
     - 81 (``ss_-40_1.26``)
     - 21.1 (``ff_125_1.14``)
     - 50.4 (``ff_125_1.14``)
     - 49.9 (``ff_-40_1.26``)
     - 6.05 (``ff_-40_1.26``)
     - 18.8 (``ff_-40_1.26``)
   * - 4
     - 146 (``ff_125_1.26``)
     - 3.8 (``ff_-40_1.26``)
     - 2.52e+04 (``tt_27_1.14``)
     - 77.7 (``ss_-40_1.26``)
     - 21.1 (``ff_125_1.14``)
     - 51.1 (``ff_125_1.14``)
     - 45.5 (``ss_-40_1.14``)
     - 6.6 (``ff_-40_1.26``)
     - 20 (``ff_-40_1.26``)
   * - 5
     - 134 (``ff_125_1.26``)
     - 4.63 (``ff_-40_1.26``)
     - 5.79e+04 (``tt_27_1.14``)
     - 81.3 (``ss_-40_1.26``)
     - 20.4 (``ss_125_1.14``)
     - 54.5 (``ff_125_1.14``)
     - 51.6 (``ss_27_1.14``)
     - 5.55 (``ff_-40_1.26``)
     - 18 (``ff_-40_1.26``)
   * - 6
     - 137 (``ff_125_1.26``)
     - 5.23 (``ff_-40_1.26``)
     - 3.93e+04 (``tt_27_1.14``)
     - 75.6 (``ss_-40_1.14``)
     - 20.7 (``ss_125_1.14``)
     - 50.2 (``ff_125_1.14``)
     - 49 (``ss_-40_1.14``)
     - -7.84 (``ss_125_1.14``)
     - 19.3 (``ss_125_1.14``)
   * - 7
     - 137 (``ff_125_1.26``)
     - 5.15 (``ff_-40_1.26``)
     - 1.34e+04 (``tt_27_1.14``)
     - 67.7 (``ss_-40_1.26``)
     - 20.2 (``ff_125_1.14``)
     - 50.8 (``ff_125_1.14``)
     - 45.5 (``ss_-40_1.14``)
     - 6.06 (``ff_-40_1.26``)
     - 18.7 (``ff_-40_1.26``)
   * - 8
     - 145 (``ff_125_1.26``)
     - 4.51 (``ff_-40_1.26``)
     - 2.39e+04 (``tt_27_1.14``)
     - 82.5 (``ss_-40_1.26``)
     - 21.3 (``ff_125_1.14``)
     - 51.8 (``ff_125_1.14``)
     - 46 (``ss_-40_1.14``)
     - -5.86 (``ss_125_1.14``)
     - 17.6 (``ff_-40_1.26``)
   * - 9
     - 139 (``ff_125_1.26``)
     - 4.44 (``ff_-40_1.26``)
     - 5.13e+04 (``tt_27_1.14``)
     - 82.1 (``ss_-40_1.26``)
     - 20.3 (``ff_125_1.14``)
     - 51.8 (``ff_125_1.14``)
     - 56.2 (``ss_27_1.14``)
     - -6.28 (``ss_125_1.14``)
     - 19.7 (``ss_125_1.14``)


Design charts
-------------

Each kept point is drawn at its worst unity-gain frequency and its worst DC gain or supply current, coloured by the first binding row it misses.

.. figure:: sizing/gain_against_ugf.png

.. figure:: sizing/current_against_ugf.png

