Sizing
======

.. This page and its plots are written by ``pamkit size --explore`` (pamkit/sizing/explore.py); edit the generator, not the page.

The half-circuit model of the folded cascode (pamkit/sizing/model.py) is evaluated on random points of the design space in designs/ota-space.toml. Each cascode branch carries a drawn fraction of the current of one input device, from 0.25 to 1. Each point is sized and centred at tt and 27 C and then evaluated on all nine corner tables at 1.14 and 1.26 V with its widths held, every device at the current that its mirror copies there (doc/model.rst). The output common mode is at VDD/2. The input common mode is drawn from 0 to 0.6 V at 1.14 V, and a point whose tail it leaves less than VDSAT plus the saturation margin at the design corner is rejected (``design: tail headroom``). The benches hold it by a series source from each output to the opposite input, so it rises by half of any rise of the supply. A point's figure is its worst over the corners and supplies.

Every number on this page was made by ``pamkit size --explore`` at commit 7d08f2f. It drew 1000000 points in 195 s and kept 19326 that every corner could bias.

Rejections
----------

A point is counted under the first check it fails: at the design corner while it is sized, then at each corner in the order in which they are evaluated (``ff_125_1.14``, ``ss_-40_1.14``, ``ss_125_1.14``, ``ff_125_1.26`` first, as those that reject the most, then the rest), and last where a layout generator would refuse one of its devices.

.. list-table::
   :header-rows: 1

   * - check
     - points
   * - ``ff_125_1.14: bottom_bias saturation``
     - 224265
   * - ``design: input sized``
     - 142470
   * - ``ff_125_1.14: source_replica saturation``
     - 126497
   * - ``design: tail headroom``
     - 91750
   * - ``ff_125_1.14: input saturation``
     - 59519
   * - ``ff_125_1.14: top_bias saturation``
     - 52453
   * - ``ff_125_1.14: bottom_replica saturation``
     - 50001
   * - ``ff_125_1.14: source saturation``
     - 38859
   * - ``design: bottom sized``
     - 37617
   * - ``ff_125_1.14: tail_replica saturation``
     - 22149
   * - ``ff_125_1.14: top saturation``
     - 21559
   * - ``ff_125_1.14: correction saturation``
     - 21480
   * - ``ff_125_1.14: sink saturation``
     - 18053
   * - ``ff_125_1.14: leg_bottom saturation``
     - 16372
   * - ``ss_-40_1.14: tail saturation``
     - 10510
   * - ``ff_125_1.14: sense saturation``
     - 9572
   * - ``ff_125_1.14: sink_replica saturation``
     - 6228
   * - ``ff_125_1.14: cmfb_source saturation``
     - 5289
   * - ``ss_-40_1.14: sink saturation``
     - 3098
   * - ``ff_125_1.14: cmfb common mode``
     - 2879
   * - ``ss_-40_1.14: correction saturation``
     - 2540
   * - ``ss_-40_1.14: sink_replica saturation``
     - 2408
   * - ``ss_-40_1.14: leg_cascode saturation``
     - 2219
   * - ``ff_125_1.14: leg_cascode saturation``
     - 2207
   * - ``design: cmfb_source sized``
     - 1815
   * - 43 other checks
     - 8865

Rows met
--------

Points among the kept ones whose worst figure meets each row, with the margin of the design space and at the row's limit. The row cm_error holds the output common-mode error without mismatch, whose margin is taken off the 20 mV at which the benches at rest withhold a figure, and the row cmfb_gain the CMFB loop gain at 10 Hz, whose margin is over the 20 dB that tells a working sample under mismatch. The common-mode error plus three sigma of its mismatch (``cm_spread``) is given with the sets and bounds nothing.

.. list-table::
   :header-rows: 1

   * - row
     - margin
     - with the margin
     - at the limit
   * - ``dc_gain``
     - 3
     - 5337
     - 10183
   * - ``ugf``
     - 0.1
     - 2178
     - 4396
   * - ``pm``
     - 5
     - 10026
     - 12012
   * - ``cmfb_pm``
     - 10
     - 2131
     - 4686
   * - ``supply_current``
     - 0.05
     - 9268
     - 16439
   * - ``offset``
     - 0.25
     - 5758
     - 8680
   * - ``cm_error``
     - 0.005
     - 17707
     - 19326
   * - ``cmfb_gain``
     - 6
     - 19324
     - 19326

Points that meet every row: 15 with the margin, 405 at the limit.

Of the points that meet every row at its limit, these miss the margin of each row:

.. list-table::
   :header-rows: 1

   * - row
     - points short of the margin
   * - ``dc_gain``
     - 218
   * - ``ugf``
     - 147
   * - ``pm``
     - 41
   * - ``cmfb_pm``
     - 238
   * - ``supply_current``
     - 126
   * - ``offset``
     - 194
   * - ``cm_error``
     - 28
   * - ``cmfb_gain``
     - 0

Points that meet every row with a part of each margin:

.. list-table::
   :header-rows: 1

   * - part of each margin
     - points
   * - 0
     - 405
   * - 0.1
     - 319
   * - 0.2
     - 258
   * - 0.3
     - 193
   * - 0.5
     - 104
   * - 0.75
     - 41
   * - 1
     - 15

Pareto sets
-----------

The Pareto set holds the points that meet every row with the margin and that no other such point beats in supply current, offset, area and phase margin together. The same set is also taken over the points that meet every row at its limit, for the refinement in ngspice when the first is empty. build/sizing/pareto.npz holds both, the second under names that start with ``limit_``. Each figure below is the worst over the corners, with its corner. The second table of each set holds the figures of the stretch rows, which reject no point: the swing that the headroom and the CMFB's linear range allow, the input noise at 1 MHz with each pair's share of it (the input pair's least share and the others' greatest), the differential slew rate and the settling time to 0.1 % of a 0.4 V differential step (doc/model.rst).

Set with the margins: 9 points.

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
     - ``cmfb_gain`` (dB)
     - ``cm_spread`` (mV)
   * - 1
     - 134 (``ff_125_1.26``)
     - 4.5 (``ff_-40_1.26``)
     - 4.6e+04 (``tt_27_1.14``)
     - 76.9 (``ss_-40_1.14``)
     - 22.6 (``ff_125_1.14``)
     - 55 (``ff_125_1.14``)
     - 55.1 (``ss_27_1.14``)
     - 6.04 (``ff_-40_1.26``)
     - 46.6 (``ff_125_1.14``)
     - 19.9 (``ff_-40_1.26``)
   * - 2
     - 140 (``ff_125_1.26``)
     - 3.02 (``ff_-40_1.26``)
     - 2.27e+04 (``tt_27_1.14``)
     - 66.6 (``ss_-40_1.26``)
     - 22.6 (``ss_125_1.14``)
     - 56.3 (``ff_125_1.14``)
     - 58.5 (``ss_-40_1.14``)
     - -11.9 (``ff_125_1.14``)
     - 46.1 (``ff_125_1.14``)
     - 28.6 (``ff_125_1.14``)
   * - 3
     - 137 (``ff_125_1.26``)
     - 3.9 (``ff_-40_1.26``)
     - 1.56e+04 (``tt_27_1.14``)
     - 78.2 (``ss_-40_1.26``)
     - 27.3 (``ss_125_1.14``)
     - 56.2 (``ff_125_1.14``)
     - 56.3 (``ss_-40_1.14``)
     - -10.6 (``ss_-40_1.14``)
     - 44.5 (``ff_125_1.14``)
     - 29.6 (``ss_-40_1.14``)
   * - 4
     - 132 (``ff_125_1.26``)
     - 4.06 (``ff_125_1.26``)
     - 4.75e+04 (``tt_27_1.14``)
     - 74.1 (``ss_-40_1.26``)
     - 25.9 (``ss_125_1.14``)
     - 57.7 (``ff_125_1.14``)
     - 59.1 (``ss_-40_1.14``)
     - 6.55 (``ff_125_1.26``)
     - 47.7 (``ff_125_1.14``)
     - 23.2 (``ff_125_1.26``)
   * - 5
     - 142 (``ff_125_1.26``)
     - 3.42 (``ff_-40_1.26``)
     - 5.2e+04 (``tt_27_1.14``)
     - 75.3 (``ss_-40_1.26``)
     - 22.2 (``ss_125_1.14``)
     - 54.4 (``ff_125_1.14``)
     - 57 (``ss_-40_1.14``)
     - 6.76 (``ff_-40_1.26``)
     - 43.6 (``ff_125_1.14``)
     - 22.5 (``ff_-40_1.26``)
   * - 6
     - 142 (``ff_125_1.26``)
     - 2.89 (``ff_-40_1.26``)
     - 2.01e+04 (``tt_27_1.14``)
     - 65.6 (``ss_-40_1.26``)
     - 22.1 (``ss_125_1.14``)
     - 55 (``ff_125_1.14``)
     - 56 (``ss_-40_1.14``)
     - 9.34 (``ff_-40_1.26``)
     - 45 (``ff_125_1.14``)
     - 25.3 (``ff_-40_1.26``)
   * - 7
     - 135 (``ff_125_1.26``)
     - 3.86 (``ff_-40_1.26``)
     - 3.72e+04 (``tt_27_1.14``)
     - 73.8 (``ss_-40_1.26``)
     - 22.2 (``ff_125_1.14``)
     - 57.8 (``ff_125_1.14``)
     - 60.4 (``ss_-40_1.14``)
     - -5.44 (``ss_-40_1.14``)
     - 47.8 (``ff_125_1.14``)
     - 22.1 (``ss_125_1.14``)
   * - 8
     - 135 (``ff_125_1.26``)
     - 3.48 (``ff_-40_1.26``)
     - 1.47e+04 (``tt_27_1.14``)
     - 78 (``ss_125_1.26``)
     - 22 (``ss_125_1.14``)
     - 54.4 (``ss_-40_1.14``)
     - 65 (``ss_-40_1.14``)
     - -7.95 (``ss_-40_1.14``)
     - 44.8 (``ff_125_1.14``)
     - 26.1 (``ss_-40_1.14``)
   * - 9
     - 130 (``ff_125_1.26``)
     - 4.43 (``ff_-40_1.26``)
     - 1.28e+04 (``tt_27_1.14``)
     - 69.5 (``ss_-40_1.26``)
     - 24.9 (``ff_125_1.14``)
     - 53.5 (``ff_125_1.14``)
     - 59.6 (``ss_-40_1.14``)
     - -7.21 (``ff_125_1.14``)
     - 44.5 (``ff_125_1.14``)
     - 26.6 (``ff_125_1.14``)

.. list-table::
   :header-rows: 1

   * - point
     - ``swing`` (V)
     - ``cmfb_range`` (mV)
     - ``allowed_swing`` (V)
     - ``noise`` (nV/rtHz)
     - ``noise_share_input`` (%)
     - ``noise_share_sink`` (%)
     - ``noise_share_correction`` (%)
     - ``noise_share_source`` (%)
     - ``slew_rate`` (V/us)
     - ``settling`` (ns)
     - ``area`` (um2)
   * - 1
     - 0.682 (``ss_125_1.14``)
     - 82.5 (``ff_-40_1.26``)
     - 0.33 (``ff_-40_1.26``)
     - 19.1 (``ff_125_1.14``)
     - 20.2 (``ss_-40_1.14``)
     - 48.6 (``ss_-40_1.14``)
     - 25.6 (``ff_125_1.26``)
     - 9.17 (``ss_-40_1.14``)
     - 12.9 (``ss_-40_1.14``)
     - 52.3 (``ff_125_1.14``)
     - 4.6e+04 (``tt_27_1.14``)
   * - 2
     - 0.74 (``ff_125_1.14``)
     - 78.1 (``ff_-40_1.26``)
     - 0.313 (``ff_-40_1.26``)
     - 14.3 (``ff_125_1.14``)
     - 22.1 (``ss_-40_1.14``)
     - 53.2 (``ss_-40_1.14``)
     - 23.4 (``ff_27_1.26``)
     - 5.52 (``ss_-40_1.14``)
     - 5.96 (``ss_-40_1.14``)
     - 84.7 (``ss_125_1.14``)
     - 2.27e+04 (``tt_27_1.14``)
   * - 3
     - 0.713 (``ff_125_1.14``)
     - 91.8 (``ff_-40_1.26``)
     - 0.367 (``ff_-40_1.26``)
     - 15.9 (``ss_125_1.14``)
     - 21.3 (``ss_-40_1.14``)
     - 53.5 (``ss_-40_1.14``)
     - 26.9 (``ff_125_1.26``)
     - 6.68 (``ss_-40_1.14``)
     - 8.19 (``ss_-40_1.14``)
     - 62.5 (``ss_125_1.14``)
     - 1.56e+04 (``tt_27_1.14``)
   * - 4
     - 0.89 (``ff_125_1.14``)
     - 83.9 (``ff_-40_1.26``)
     - 0.335 (``ff_-40_1.26``)
     - 15.7 (``ff_125_1.14``)
     - 24.7 (``ss_-40_1.14``)
     - 50.6 (``ss_-40_1.14``)
     - 25.8 (``ff_125_1.26``)
     - 6.27 (``ss_-40_1.14``)
     - 7.41 (``ss_-40_1.14``)
     - 66.2 (``ff_125_1.14``)
     - 4.75e+04 (``tt_27_1.14``)
   * - 5
     - 0.758 (``ss_125_1.14``)
     - 85.5 (``ff_-40_1.26``)
     - 0.342 (``ff_-40_1.26``)
     - 17 (``ff_125_1.14``)
     - 19.3 (``ss_-40_1.14``)
     - 55 (``ss_-40_1.14``)
     - 22.7 (``ff_125_1.26``)
     - 9.04 (``ff_125_1.14``)
     - 11.1 (``ss_-40_1.14``)
     - 52.1 (``tt_125_1.14``)
     - 5.2e+04 (``tt_27_1.14``)
   * - 6
     - 0.786 (``ff_125_1.14``)
     - 78.2 (``ff_-40_1.26``)
     - 0.313 (``ff_-40_1.26``)
     - 14.6 (``ss_125_1.14``)
     - 21.8 (``ss_-40_1.14``)
     - 55.8 (``ss_-40_1.14``)
     - 20.9 (``ff_125_1.26``)
     - 6.64 (``ss_-40_1.14``)
     - 7.32 (``ss_-40_1.14``)
     - 75.4 (``ss_125_1.14``)
     - 2.01e+04 (``tt_27_1.14``)
   * - 7
     - 0.821 (``ss_125_1.14``)
     - 80.5 (``ff_-40_1.26``)
     - 0.322 (``ff_-40_1.26``)
     - 15.7 (``ff_125_1.14``)
     - 18.3 (``ss_-40_1.26``)
     - 51.1 (``ss_-40_1.14``)
     - 29.8 (``ff_125_1.26``)
     - 7.84 (``ss_-40_1.14``)
     - 8.23 (``ss_125_1.14``)
     - 65.3 (``ff_125_1.14``)
     - 3.72e+04 (``tt_27_1.14``)
   * - 8
     - 0.903 (``ff_125_1.14``)
     - 89.5 (``ff_-40_1.26``)
     - 0.358 (``ff_-40_1.26``)
     - 16.7 (``ss_125_1.14``)
     - 18.2 (``ss_-40_1.14``)
     - 54.2 (``ss_-40_1.14``)
     - 25.6 (``ff_27_1.26``)
     - 7.6 (``ss_-40_1.14``)
     - 10 (``ss_125_1.14``)
     - 58.9 (``ss_125_1.14``)
     - 1.47e+04 (``tt_27_1.14``)
   * - 9
     - 0.648 (``ss_125_1.14``)
     - 72.8 (``ff_-40_1.14``)
     - 0.291 (``ff_-40_1.14``)
     - 16.5 (``ff_125_1.14``)
     - 19.8 (``ss_-40_1.14``)
     - 53 (``ss_-40_1.14``)
     - 25.2 (``ff_27_1.26``)
     - 8.17 (``ss_-40_1.14``)
     - 11 (``ss_-40_1.14``)
     - 53.1 (``ss_125_1.14``)
     - 1.28e+04 (``tt_27_1.14``)

Set at the limits: 70 points.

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
     - ``cmfb_gain`` (dB)
     - ``cm_spread`` (mV)
   * - 1
     - 136 (``ff_125_1.26``)
     - 4.43 (``ff_-40_1.26``)
     - 4.32e+04 (``tt_27_1.14``)
     - 81.2 (``ss_-40_1.26``)
     - 21.2 (``ss_125_1.14``)
     - 53.8 (``ff_125_1.14``)
     - 48.8 (``ss_125_1.14``)
     - -12.3 (``ff_125_1.14``)
     - 45.7 (``ff_125_1.14``)
     - 28.9 (``ff_125_1.14``)
   * - 2
     - 138 (``ff_125_1.26``)
     - 4.84 (``ff_-40_1.26``)
     - 9.6e+03 (``tt_27_1.14``)
     - 77.5 (``ss_-40_1.26``)
     - 25.2 (``ss_125_1.14``)
     - 51 (``ff_125_1.14``)
     - 47.5 (``ss_-40_1.14``)
     - -12.5 (``ff_125_1.14``)
     - 44.6 (``ff_125_1.14``)
     - 28.3 (``ff_125_1.14``)
   * - 3
     - 136 (``ff_125_1.26``)
     - 4.32 (``ff_-40_1.26``)
     - 4.66e+04 (``tt_27_1.14``)
     - 80.8 (``ss_-40_1.26``)
     - 21.8 (``ff_125_1.14``)
     - 51.6 (``ff_125_1.14``)
     - 61 (``ss_27_1.14``)
     - -5.71 (``ss_125_1.14``)
     - 42 (``ff_125_1.14``)
     - 23.2 (``ff_-40_1.26``)
   * - 4
     - 132 (``ff_125_1.26``)
     - 4.01 (``ff_-40_1.26``)
     - 2.01e+04 (``tt_27_1.14``)
     - 78.3 (``ss_-40_1.26``)
     - 26.4 (``ss_125_1.14``)
     - 51.8 (``ff_125_1.14``)
     - 56.7 (``ss_-40_1.14``)
     - -9.28 (``ss_-40_1.14``)
     - 41.3 (``ff_125_1.14``)
     - 24 (``ss_-40_1.14``)
   * - 5
     - 134 (``ff_125_1.26``)
     - 5.08 (``ff_-40_1.26``)
     - 4.32e+04 (``tt_27_1.14``)
     - 79.5 (``ss_-40_1.26``)
     - 22.3 (``ss_125_1.14``)
     - 54.2 (``ff_125_1.14``)
     - 53.4 (``ss_125_1.26``)
     - 9.31 (``ff_-40_1.26``)
     - 44.4 (``ff_125_1.14``)
     - 31.2 (``ff_-40_1.26``)
   * - 6
     - 138 (``ff_125_1.26``)
     - 2.86 (``ff_-40_1.26``)
     - 1.78e+04 (``tt_27_1.14``)
     - 70.8 (``ss_-40_1.26``)
     - 23.5 (``ss_125_1.14``)
     - 52.6 (``ff_125_1.14``)
     - 46.3 (``ss_-40_1.14``)
     - -10.5 (``ff_125_1.14``)
     - 44.8 (``ff_125_1.14``)
     - 22.8 (``ff_125_1.14``)
   * - 7
     - 145 (``ff_125_1.26``)
     - 3.45 (``ff_-40_1.26``)
     - 1.86e+04 (``tt_27_1.14``)
     - 80.5 (``ss_-40_1.26``)
     - 20.9 (``ss_125_1.14``)
     - 52.4 (``ff_125_1.14``)
     - 67.3 (``ss_-40_1.14``)
     - -6 (``ss_125_1.14``)
     - 43.1 (``ff_125_1.14``)
     - 22.8 (``ss_125_1.14``)
   * - 8
     - 137 (``ff_125_1.26``)
     - 5.04 (``ff_27_1.26``)
     - 3.22e+04 (``tt_27_1.14``)
     - 80.4 (``ss_-40_1.14``)
     - 27.6 (``ss_125_1.14``)
     - 52.8 (``ff_125_1.14``)
     - 69.7 (``ss_-40_1.14``)
     - 6.18 (``ff_125_1.26``)
     - 42.9 (``ff_125_1.14``)
     - 27.5 (``ff_125_1.26``)
   * - 9
     - 137 (``ff_125_1.26``)
     - 3.1 (``ff_-40_1.26``)
     - 1.53e+04 (``tt_27_1.14``)
     - 72.3 (``ss_-40_1.26``)
     - 23.6 (``ff_125_1.14``)
     - 51.3 (``ff_125_1.14``)
     - 50.1 (``ss_-40_1.14``)
     - 5.36 (``ff_-40_1.26``)
     - 41.4 (``ff_125_1.14``)
     - 20.8 (``ff_-40_1.26``)
   * - 10
     - 129 (``ff_125_1.26``)
     - 4.71 (``ff_-40_1.26``)
     - 2.05e+04 (``tt_27_1.14``)
     - 78.5 (``ss_-40_1.26``)
     - 24.4 (``ss_125_1.14``)
     - 54.4 (``ff_125_1.14``)
     - 54.1 (``ss_-40_1.14``)
     - -6.73 (``ff_125_1.14``)
     - 45.5 (``ff_125_1.14``)
     - 21.3 (``ff_125_1.14``)
   * - 11
     - 134 (``ff_125_1.26``)
     - 4.68 (``ff_-40_1.26``)
     - 4.42e+04 (``tt_27_1.14``)
     - 80 (``ss_-40_1.26``)
     - 22.3 (``ff_125_1.14``)
     - 53.8 (``ff_125_1.14``)
     - 48.2 (``ss_-40_1.14``)
     - -7.14 (``ss_125_1.14``)
     - 46.2 (``ff_125_1.14``)
     - 22.2 (``tt_125_1.14``)
   * - 12
     - 132 (``ff_125_1.26``)
     - 3.8 (``ff_-40_1.26``)
     - 1.68e+04 (``tt_27_1.14``)
     - 77.2 (``ss_-40_1.14``)
     - 24.8 (``ss_125_1.14``)
     - 56.4 (``ff_125_1.14``)
     - 51.1 (``ss_27_1.14``)
     - 7.53 (``ff_-40_1.26``)
     - 46.7 (``ff_125_1.14``)
     - 23.3 (``ss_125_1.14``)

.. list-table::
   :header-rows: 1

   * - point
     - ``swing`` (V)
     - ``cmfb_range`` (mV)
     - ``allowed_swing`` (V)
     - ``noise`` (nV/rtHz)
     - ``noise_share_input`` (%)
     - ``noise_share_sink`` (%)
     - ``noise_share_correction`` (%)
     - ``noise_share_source`` (%)
     - ``slew_rate`` (V/us)
     - ``settling`` (ns)
     - ``area`` (um2)
   * - 1
     - 1.01 (``ff_125_1.14``)
     - 72.4 (``ff_-40_1.14``)
     - 0.29 (``ff_-40_1.14``)
     - 18.8 (``ff_125_1.14``)
     - 19.1 (``ss_-40_1.14``)
     - 55.9 (``ss_-40_1.14``)
     - 20.4 (``ff_27_1.26``)
     - 8.81 (``ss_-40_1.14``)
     - 11.8 (``ss_-40_1.14``)
     - 59.4 (``ss_125_1.14``)
     - 4.32e+04 (``tt_27_1.14``)
   * - 2
     - 0.371 (``ff_125_1.14``)
     - 75.1 (``ff_-40_1.14``)
     - 0.301 (``ff_-40_1.14``)
     - 20.2 (``ff_125_1.14``)
     - 18.8 (``ss_-40_1.14``)
     - 55.6 (``ss_-40_1.14``)
     - 22.9 (``ff_27_1.26``)
     - 8.3 (``ss_-40_1.14``)
     - 14 (``ss_-40_1.14``)
     - 48.8 (``ff_125_1.14``)
     - 9.6e+03 (``tt_27_1.14``)
   * - 3
     - 0.823 (``ff_125_1.14``)
     - 84.6 (``ff_-40_1.26``)
     - 0.338 (``ff_-40_1.26``)
     - 19 (``ff_125_1.14``)
     - 15.2 (``ss_-40_1.14``)
     - 57.4 (``ss_-40_1.14``)
     - 19.3 (``ff_27_1.26``)
     - 12.1 (``ss_-40_1.14``)
     - 14.8 (``ss_-40_1.14``)
     - 53.4 (``ff_125_1.14``)
     - 4.66e+04 (``tt_27_1.14``)
   * - 4
     - 0.46 (``ff_125_1.14``)
     - 83.9 (``ff_-40_1.26``)
     - 0.336 (``ff_-40_1.26``)
     - 16.6 (``ff_125_1.14``)
     - 17.3 (``ss_-40_1.14``)
     - 55.5 (``ss_-40_1.14``)
     - 24.7 (``ff_125_1.26``)
     - 8.93 (``ss_-40_1.14``)
     - 10.8 (``ss_-40_1.14``)
     - 53.3 (``ss_125_1.14``)
     - 2.01e+04 (``tt_27_1.14``)
   * - 5
     - 0.767 (``ff_125_1.14``)
     - 91.4 (``ff_-40_1.26``)
     - 0.365 (``ff_-40_1.26``)
     - 17.5 (``ff_125_1.14``)
     - 17.2 (``ss_-40_1.14``)
     - 50.9 (``ss_-40_1.14``)
     - 26.6 (``ff_27_1.26``)
     - 9.04 (``ss_-40_1.14``)
     - 11.1 (``ss_-40_1.14``)
     - 58.2 (``ss_125_1.14``)
     - 4.32e+04 (``tt_27_1.14``)
   * - 6
     - 0.388 (``ff_125_1.14``)
     - 85.2 (``ff_-40_1.26``)
     - 0.341 (``ff_-40_1.26``)
     - 15.2 (``ff_125_1.14``)
     - 20.3 (``ss_-40_1.14``)
     - 53.9 (``ss_-40_1.14``)
     - 23.1 (``ff_27_1.26``)
     - 6.29 (``ss_-40_1.14``)
     - 8.07 (``ss_125_1.14``)
     - 66.7 (``ss_125_1.14``)
     - 1.78e+04 (``tt_27_1.14``)
   * - 7
     - 0.475 (``ff_125_1.14``)
     - 81.6 (``ff_-40_1.26``)
     - 0.326 (``ff_-40_1.26``)
     - 17.5 (``ss_125_1.14``)
     - 16.8 (``ss_-40_1.14``)
     - 50.7 (``ss_-40_1.14``)
     - 26 (``ff_125_1.26``)
     - 10.8 (``ss_-40_1.14``)
     - 13.7 (``ss_125_1.14``)
     - 55.5 (``ss_125_1.14``)
     - 1.86e+04 (``tt_27_1.14``)
   * - 8
     - 0.332 (``ff_125_1.14``)
     - 90.4 (``ff_-40_1.26``)
     - 0.332 (``ff_125_1.14``)
     - 18.1 (``ff_125_1.14``)
     - 21.4 (``ss_-40_1.14``)
     - 49.7 (``ss_-40_1.14``)
     - 27.3 (``ff_125_1.26``)
     - 7.07 (``ss_-40_1.14``)
     - 11.6 (``ss_-40_1.14``)
     - 52.7 (``ss_125_1.14``)
     - 3.22e+04 (``tt_27_1.14``)
   * - 9
     - 0.834 (``ff_125_1.14``)
     - 89.9 (``ff_-40_1.26``)
     - 0.36 (``ff_-40_1.26``)
     - 15.2 (``ff_125_1.14``)
     - 20 (``ss_-40_1.14``)
     - 57.7 (``ss_-40_1.14``)
     - 18.9 (``ff_27_1.26``)
     - 7 (``ss_-40_1.14``)
     - 10.5 (``ss_125_1.14``)
     - 54.3 (``ff_125_1.14``)
     - 1.53e+04 (``tt_27_1.14``)
   * - 10
     - 0.292 (``ff_125_1.14``)
     - 84.9 (``ff_-40_1.14``)
     - 0.292 (``ff_125_1.14``)
     - 19 (``ff_125_1.14``)
     - 22.2 (``ss_-40_1.14``)
     - 51.8 (``ss_-40_1.14``)
     - 24.8 (``ff_27_1.26``)
     - 6.29 (``ss_125_1.14``)
     - 12.7 (``ss_125_1.14``)
     - 52.6 (``ff_125_1.14``)
     - 2.05e+04 (``tt_27_1.14``)
   * - 11
     - 0.603 (``ff_125_1.14``)
     - 74.5 (``ff_-40_1.14``)
     - 0.298 (``ff_-40_1.14``)
     - 21 (``ff_125_1.14``)
     - 18 (``ss_-40_1.14``)
     - 49.3 (``ss_-40_1.14``)
     - 25.9 (``ff_125_1.26``)
     - 10.9 (``ss_-40_1.14``)
     - 16.2 (``ss_-40_1.14``)
     - 50.6 (``ff_125_1.14``)
     - 4.42e+04 (``tt_27_1.14``)
   * - 12
     - 0.845 (``ff_125_1.14``)
     - 82.1 (``ff_-40_1.26``)
     - 0.328 (``ff_-40_1.26``)
     - 17.2 (``ff_125_1.14``)
     - 21.4 (``ss_-40_1.14``)
     - 51.9 (``ss_-40_1.14``)
     - 23.2 (``ff_27_1.26``)
     - 7.3 (``ss_-40_1.14``)
     - 10.4 (``ss_-40_1.14``)
     - 56.2 (``ff_125_1.14``)
     - 1.68e+04 (``tt_27_1.14``)


Design charts
-------------

Each kept point is drawn at its worst unity-gain frequency and its worst DC gain or supply current, coloured by the first binding row it misses.

.. figure:: sizing/gain_against_ugf.png

.. figure:: sizing/current_against_ugf.png

Schematic
---------

``pamkit size --choose`` writes the point of the Pareto set with the greatest least part of its margins to designs/ota.toml, and the worst figure of each row that its schematic gives over the corners, with its corner and the run that made it, is on doc/block.rst, section Results.

