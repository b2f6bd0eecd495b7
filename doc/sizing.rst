Sizing
======

.. This page and its plots are written by ``pamkit size --explore`` (pamkit/sizing/explore.py); edit the generator, not the page.

The half-circuit model of the folded cascode (pamkit/sizing/model.py) is evaluated on random points of the design space in designs/ota-space.toml. Each cascode branch carries a drawn fraction of the current of one input device, from 0.25 to 1. Each point is sized and centred at tt and 27 C and then evaluated on all nine corner tables at 1.14 and 1.26 V with its widths held, every device at the current that its mirror copies there (doc/model.rst). The output common mode is at VDD/2. The input common mode is drawn from 0 to 0.6 V at 1.14 V, and a point whose tail it leaves less than VDSAT plus the saturation margin at the design corner is rejected (``design: tail headroom``). The benches hold it by a series source from each output to the opposite input, so it rises by half of any rise of the supply. A point's figure is its worst over the corners and supplies.

Every number on this page was made by ``pamkit size --explore`` at commit adab7be. It drew 1000000 points in 206 s and kept 19191 that every corner could bias.

Rejections
----------

A point is counted under the first check it fails: at the design corner while it is sized, then at each corner in the order in which they are evaluated (``ff_125_1.14``, ``ss_-40_1.14``, ``ss_125_1.14``, ``ff_125_1.26`` first, as those that reject the most, then the rest), and last where a layout generator would refuse one of its devices.

.. list-table::
   :header-rows: 1

   * - check
     - points
   * - ``ff_125_1.14: bottom_bias saturation``
     - 224353
   * - ``design: input sized``
     - 142470
   * - ``ff_125_1.14: source_replica saturation``
     - 126497
   * - ``design: tail headroom``
     - 91768
   * - ``ff_125_1.14: input saturation``
     - 59514
   * - ``ff_125_1.14: top_bias saturation``
     - 52453
   * - ``ff_125_1.14: bottom_replica saturation``
     - 50038
   * - ``ff_125_1.14: source saturation``
     - 38901
   * - ``design: bottom sized``
     - 37617
   * - ``ff_125_1.14: tail_replica saturation``
     - 22162
   * - ``ff_125_1.14: top saturation``
     - 21617
   * - ``ff_125_1.14: correction saturation``
     - 21483
   * - ``ff_125_1.14: sink saturation``
     - 18061
   * - ``ff_125_1.14: leg_bottom saturation``
     - 16369
   * - ``ss_-40_1.14: tail saturation``
     - 10482
   * - ``ff_125_1.14: sense saturation``
     - 9395
   * - ``ff_125_1.14: sink_replica saturation``
     - 6229
   * - ``ff_125_1.14: cmfb_source saturation``
     - 5819
   * - ``ss_-40_1.14: sink saturation``
     - 3068
   * - ``ff_125_1.14: cmfb common mode``
     - 2775
   * - ``ss_-40_1.14: correction saturation``
     - 2527
   * - ``ss_-40_1.14: sink_replica saturation``
     - 2383
   * - ``ff_125_1.14: leg_cascode saturation``
     - 2209
   * - ``ss_-40_1.14: leg_cascode saturation``
     - 2187
   * - ``design: sense sized``
     - 1742
   * - 42 other checks
     - 8690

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
     - 4999
     - 9797
   * - ``ugf``
     - 0.1
     - 2137
     - 4318
   * - ``pm``
     - 5
     - 10222
     - 12191
   * - ``cmfb_pm``
     - 10
     - 3894
     - 7456
   * - ``supply_current``
     - 0.05
     - 9126
     - 16301
   * - ``offset``
     - 0.25
     - 3010
     - 5932
   * - ``cm_error``
     - 0.005
     - 17647
     - 19191
   * - ``cmfb_gain``
     - 6
     - 19189
     - 19191

Points that meet every row: 4 with the margin, 237 at the limit.

Of the points that meet every row at its limit, these miss the margin of each row:

.. list-table::
   :header-rows: 1

   * - row
     - points short of the margin
   * - ``dc_gain``
     - 121
   * - ``ugf``
     - 93
   * - ``pm``
     - 38
   * - ``cmfb_pm``
     - 133
   * - ``supply_current``
     - 84
   * - ``offset``
     - 185
   * - ``cm_error``
     - 18
   * - ``cmfb_gain``
     - 0

Points that meet every row with a part of each margin:

.. list-table::
   :header-rows: 1

   * - part of each margin
     - points
   * - 0
     - 237
   * - 0.1
     - 175
   * - 0.2
     - 125
   * - 0.3
     - 89
   * - 0.5
     - 40
   * - 0.75
     - 16
   * - 1
     - 4

Pareto sets
-----------

The Pareto set holds the points that meet every row with the margin and that no other such point beats in supply current, offset, area and phase margin together. The same set is also taken over the points that meet every row at its limit, for the refinement in ngspice when the first is empty. build/sizing/pareto.npz holds both, the second under names that start with ``limit_``. Each figure below is the worst over the corners, with its corner. The second table of each set holds the figures of the stretch rows, which reject no point: the swing that the headroom and the CMFB's linear range allow, the input noise at 1 MHz with each pair's share of it (the input pair's least share and the others' greatest), the differential slew rate and the settling time to 0.1 % of a 0.4 V differential step (doc/model.rst).

Set with the margins: 4 points.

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
     - 142 (``ff_125_1.26``)
     - 4.32 (``ff_125_1.26``)
     - 5.23e+04 (``tt_27_1.14``)
     - 75.9 (``ss_-40_1.26``)
     - 22.1 (``ss_125_1.14``)
     - 54.1 (``ff_125_1.14``)
     - 57.6 (``ss_-40_1.14``)
     - 6.06 (``ff_-40_1.26``)
     - 43 (``ff_125_1.14``)
     - 27.2 (``ff_125_1.14``)
   * - 2
     - 142 (``ff_125_1.26``)
     - 4.41 (``ff_-40_1.26``)
     - 2.05e+04 (``tt_27_1.14``)
     - 66.4 (``ss_-40_1.26``)
     - 22.1 (``ss_125_1.14``)
     - 54.9 (``ff_125_1.14``)
     - 55.3 (``ss_-40_1.14``)
     - -6.3 (``ss_125_1.14``)
     - 45.4 (``ff_125_1.14``)
     - 29 (``ff_125_1.14``)
   * - 3
     - 142 (``ff_125_1.26``)
     - 3.81 (``ff_125_1.26``)
     - 5.93e+04 (``tt_27_1.14``)
     - 70.7 (``ss_-40_1.26``)
     - 23.4 (``ss_125_1.14``)
     - 55.5 (``ff_125_1.14``)
     - 58.7 (``ss_-40_1.14``)
     - 7.85 (``ff_125_1.26``)
     - 45.9 (``ff_125_1.14``)
     - 26.2 (``ff_125_1.26``)
   * - 4
     - 138 (``ff_125_1.26``)
     - 4.33 (``ff_-40_1.26``)
     - 2.72e+04 (``tt_27_1.14``)
     - 70.5 (``ss_-40_1.14``)
     - 24.7 (``ss_125_1.14``)
     - 58.3 (``ff_125_1.14``)
     - 64.9 (``ss_-40_1.14``)
     - 7.09 (``ff_125_1.26``)
     - 47.1 (``ff_125_1.14``)
     - 30.3 (``ff_125_1.26``)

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
     - 0.758 (``ss_125_1.14``)
     - 85.5 (``ff_-40_1.26``)
     - 0.342 (``ff_-40_1.26``)
     - 17.2 (``ff_125_1.14``)
     - 18.9 (``ss_-40_1.14``)
     - 53.9 (``ss_-40_1.14``)
     - 24.4 (``ff_125_1.26``)
     - 8.86 (``ff_125_1.14``)
     - 16.7 (``ss_-40_1.14``)
     - 45.4 (``ff_125_1.14``)
     - 5.23e+04 (``tt_27_1.14``)
   * - 2
     - 0.786 (``ff_125_1.14``)
     - 77.4 (``ff_-40_1.26``)
     - 0.31 (``ff_-40_1.26``)
     - 14.8 (``ff_125_1.14``)
     - 21.2 (``ss_-40_1.14``)
     - 54.1 (``ss_-40_1.14``)
     - 24.2 (``ff_125_1.26``)
     - 6.44 (``ss_-40_1.14``)
     - 15.1 (``ss_-40_1.14``)
     - 50.4 (``ss_-40_1.14``)
     - 2.05e+04 (``tt_27_1.14``)
   * - 3
     - 1.04 (``ff_125_1.14``)
     - 86.7 (``ff_-40_1.26``)
     - 0.347 (``ff_-40_1.26``)
     - 14.8 (``ss_125_1.14``)
     - 21.4 (``ss_-40_1.14``)
     - 54 (``ss_-40_1.14``)
     - 26.4 (``ff_125_1.26``)
     - 5.97 (``ss_-40_1.14``)
     - 14.6 (``ss_-40_1.14``)
     - 45.4 (``ss_125_1.14``)
     - 5.93e+04 (``tt_27_1.14``)
   * - 4
     - 0.751 (``ff_125_1.14``)
     - 91.6 (``ff_-40_1.26``)
     - 0.366 (``ff_-40_1.26``)
     - 16.3 (``ff_125_1.14``)
     - 21.4 (``ss_-40_1.14``)
     - 55 (``ss_-40_1.14``)
     - 22.2 (``ff_125_1.26``)
     - 7.13 (``ss_-40_1.14``)
     - 18.1 (``ss_-40_1.14``)
     - 41.7 (``ss_125_1.14``)
     - 2.72e+04 (``tt_27_1.14``)

Set at the limits: 40 points.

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
     - 5.94 (``ff_-40_1.26``)
     - 4.36e+04 (``tt_27_1.14``)
     - 81.5 (``ss_-40_1.26``)
     - 21.1 (``ss_125_1.14``)
     - 53.7 (``ff_125_1.14``)
     - 50.1 (``ss_125_1.14``)
     - -11.1 (``ff_125_1.14``)
     - 45.4 (``ff_125_1.14``)
     - 34.5 (``ff_125_1.14``)
   * - 2
     - 143 (``ff_125_1.26``)
     - 3.42 (``ff_-40_1.26``)
     - 3.27e+04 (``tt_27_1.14``)
     - 73.6 (``ss_-40_1.26``)
     - 20.9 (``ss_125_1.14``)
     - 54.2 (``ss_-40_1.14``)
     - 45.6 (``ss_-40_1.14``)
     - -10.8 (``ss_-40_1.14``)
     - 46.3 (``ff_125_1.14``)
     - 22.1 (``ss_-40_1.14``)
   * - 3
     - 138 (``ff_125_1.26``)
     - 5.9 (``ff_-40_1.26``)
     - 9.88e+03 (``tt_27_1.14``)
     - 78.4 (``ss_-40_1.26``)
     - 25.1 (``ss_125_1.14``)
     - 50.8 (``ff_125_1.14``)
     - 62 (``ss_-40_1.14``)
     - -10.9 (``ff_125_1.14``)
     - 44.1 (``ff_125_1.14``)
     - 31.5 (``ff_125_1.14``)
   * - 4
     - 132 (``ff_125_1.26``)
     - 4.89 (``ff_-40_1.26``)
     - 2.04e+04 (``tt_27_1.14``)
     - 78.9 (``ss_-40_1.26``)
     - 26.3 (``ss_125_1.14``)
     - 51.6 (``ff_125_1.14``)
     - 63.5 (``ss_-40_1.14``)
     - -9.74 (``ss_-40_1.14``)
     - 40.8 (``ff_125_1.14``)
     - 27.4 (``ss_-40_1.14``)
   * - 5
     - 139 (``ff_125_1.26``)
     - 3.28 (``ff_-40_1.26``)
     - 1.81e+04 (``tt_27_1.14``)
     - 71.3 (``ss_-40_1.26``)
     - 23.5 (``ss_125_1.14``)
     - 52.5 (``ff_125_1.14``)
     - 55 (``ss_125_1.14``)
     - -11.1 (``ff_125_1.14``)
     - 43.3 (``ff_125_1.14``)
     - 25.4 (``ff_125_1.14``)
   * - 6
     - 145 (``ff_125_1.26``)
     - 4.68 (``ff_-40_1.26``)
     - 1.89e+04 (``tt_27_1.14``)
     - 80.8 (``ss_-40_1.26``)
     - 20.9 (``ss_125_1.14``)
     - 52.2 (``ff_125_1.14``)
     - 68.8 (``ss_-40_1.14``)
     - -4.98 (``ss_125_1.14``)
     - 42.8 (``ff_125_1.14``)
     - 26.3 (``ss_125_1.14``)
   * - 7
     - 139 (``ff_125_1.26``)
     - 5.71 (``ss_-40_1.26``)
     - 2.16e+04 (``tt_27_1.14``)
     - 82.7 (``ss_-40_1.26``)
     - 23.1 (``ss_125_1.14``)
     - 50.1 (``ff_125_1.14``)
     - 46.8 (``ss_-40_1.14``)
     - -12.9 (``ff_125_1.14``)
     - 43.6 (``ff_125_1.14``)
     - 26.8 (``ff_125_1.14``)
   * - 8
     - 137 (``ff_125_1.26``)
     - 4.83 (``ff_-40_1.26``)
     - 1.52e+04 (``tt_27_1.14``)
     - 73.9 (``ss_-40_1.14``)
     - 23.7 (``ff_125_1.14``)
     - 51.2 (``ff_125_1.14``)
     - 74.2 (``ss_-40_1.14``)
     - 5.5 (``ff_-40_1.26``)
     - 40.4 (``ff_125_1.14``)
     - 29.9 (``ff_-40_1.26``)
   * - 9
     - 129 (``ff_125_1.26``)
     - 4.85 (``ff_-40_1.26``)
     - 2.09e+04 (``tt_27_1.14``)
     - 78.6 (``ss_-40_1.26``)
     - 24.4 (``ss_125_1.14``)
     - 54.4 (``ff_125_1.14``)
     - 55.3 (``ss_125_1.14``)
     - 6.69 (``ff_-40_1.26``)
     - 45.4 (``ff_125_1.14``)
     - 21.9 (``ff_125_1.14``)
   * - 10
     - 132 (``ff_125_1.26``)
     - 3.95 (``ff_-40_1.26``)
     - 1.72e+04 (``tt_27_1.14``)
     - 77.4 (``ss_-40_1.14``)
     - 24.8 (``ss_125_1.14``)
     - 56.3 (``ff_125_1.14``)
     - 48.9 (``ss_125_1.14``)
     - -7.72 (``ss_125_1.14``)
     - 46.6 (``ff_125_1.14``)
     - 23.9 (``ss_125_1.14``)
   * - 11
     - 146 (``ff_125_1.26``)
     - 5 (``ff_-40_1.26``)
     - 3.43e+04 (``tt_27_1.14``)
     - 82.2 (``ss_27_1.14``)
     - 20 (``ff_125_1.14``)
     - 52.1 (``ff_125_1.14``)
     - 54.2 (``ss_27_1.14``)
     - 2.76 (``ff_-40_1.26``)
     - 47.1 (``ff_125_1.14``)
     - 17.7 (``ff_125_1.26``)
   * - 12
     - 137 (``ff_125_1.26``)
     - 4.54 (``ff_-40_1.26``)
     - 2.42e+04 (``tt_27_1.14``)
     - 79.7 (``ss_-40_1.14``)
     - 27.3 (``ff_125_1.14``)
     - 51.9 (``ff_125_1.14``)
     - 66.3 (``ss_-40_1.14``)
     - -5.72 (``ss_125_1.14``)
     - 42.2 (``ff_125_1.14``)
     - 24.7 (``ss_125_1.14``)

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
     - 72.5 (``ff_-40_1.14``)
     - 0.29 (``ff_-40_1.14``)
     - 19.1 (``ff_125_1.14``)
     - 18.6 (``ss_-40_1.14``)
     - 54.4 (``ss_-40_1.14``)
     - 23.1 (``ff_27_1.26``)
     - 8.56 (``ss_-40_1.14``)
     - 15.6 (``ss_-40_1.14``)
     - 53.1 (``ss_125_1.14``)
     - 4.36e+04 (``tt_27_1.14``)
   * - 2
     - 0.676 (``ff_125_1.14``)
     - 79.7 (``ff_-40_1.14``)
     - 0.319 (``ff_-40_1.14``)
     - 18.2 (``ss_125_1.14``)
     - 13.9 (``ss_-40_1.14``)
     - 61.8 (``ss_-40_1.14``)
     - 22.2 (``ff_-40_1.26``)
     - 8.6 (``ss_-40_1.14``)
     - 15.4 (``ss_-40_1.14``)
     - 44.1 (``ff_125_1.14``)
     - 3.27e+04 (``tt_27_1.14``)
   * - 3
     - 0.371 (``ff_125_1.14``)
     - 75.1 (``ff_-40_1.14``)
     - 0.3 (``ff_-40_1.14``)
     - 20.4 (``ff_125_1.14``)
     - 18.4 (``ss_-40_1.14``)
     - 54.4 (``ss_-40_1.14``)
     - 24.7 (``ff_27_1.26``)
     - 8.11 (``ss_-40_1.14``)
     - 19.2 (``ss_-40_1.14``)
     - 43.7 (``ff_125_1.14``)
     - 9.88e+03 (``tt_27_1.14``)
   * - 4
     - 0.46 (``ff_125_1.14``)
     - 83.9 (``ff_-40_1.26``)
     - 0.336 (``ff_-40_1.26``)
     - 16.8 (``ff_125_1.14``)
     - 16.9 (``ss_-40_1.14``)
     - 54.3 (``ss_-40_1.14``)
     - 26.9 (``ff_-40_1.26``)
     - 8.75 (``ss_-40_1.14``)
     - 17.2 (``ss_-40_1.14``)
     - 41.9 (``ss_125_1.14``)
     - 2.04e+04 (``tt_27_1.14``)
   * - 5
     - 0.388 (``ff_125_1.14``)
     - 84.6 (``ff_-40_1.26``)
     - 0.338 (``ff_-40_1.26``)
     - 15.1 (``ff_125_1.14``)
     - 20.3 (``ss_-40_1.14``)
     - 53.8 (``ss_-40_1.14``)
     - 23.3 (``ff_-40_1.26``)
     - 6.29 (``ss_-40_1.14``)
     - 15.3 (``ss_-40_1.14``)
     - 45.3 (``ss_125_1.14``)
     - 1.81e+04 (``tt_27_1.14``)
   * - 6
     - 0.475 (``ff_125_1.14``)
     - 81.6 (``ff_-40_1.26``)
     - 0.326 (``ff_-40_1.26``)
     - 17.7 (``ss_125_1.14``)
     - 16.4 (``ss_-40_1.14``)
     - 49.2 (``ss_-40_1.14``)
     - 28.1 (``ff_125_1.26``)
     - 10.5 (``ss_-40_1.14``)
     - 15.8 (``ss_-40_1.14``)
     - 52.6 (``ss_125_1.14``)
     - 1.89e+04 (``tt_27_1.14``)
   * - 7
     - 0.547 (``ff_125_1.14``)
     - 68.5 (``ff_-40_1.14``)
     - 0.274 (``ff_-40_1.14``)
     - 22.2 (``ff_125_1.14``)
     - 18.2 (``ss_-40_1.14``)
     - 55.5 (``ss_-40_1.14``)
     - 20.3 (``ff_27_1.26``)
     - 10.5 (``ss_125_1.14``)
     - 20.8 (``ss_-40_1.14``)
     - 47.5 (``ss_125_1.14``)
     - 2.16e+04 (``tt_27_1.14``)
   * - 8
     - 0.834 (``ff_125_1.14``)
     - 89.9 (``ff_-40_1.26``)
     - 0.36 (``ff_-40_1.26``)
     - 15.6 (``ff_125_1.14``)
     - 19.2 (``ss_-40_1.14``)
     - 55.5 (``ss_-40_1.14``)
     - 23.3 (``ff_-40_1.26``)
     - 6.73 (``ss_-40_1.14``)
     - 17.8 (``ss_-40_1.14``)
     - 43.4 (``ff_125_1.14``)
     - 1.52e+04 (``tt_27_1.14``)
   * - 9
     - 0.292 (``ff_125_1.14``)
     - 84.9 (``ff_-40_1.14``)
     - 0.292 (``ff_125_1.14``)
     - 19 (``ff_125_1.14``)
     - 22.2 (``ss_-40_1.14``)
     - 51.8 (``ss_-40_1.14``)
     - 24.6 (``ff_27_1.26``)
     - 6.32 (``ss_125_1.14``)
     - 18.6 (``ss_-40_1.14``)
     - 44.2 (``ff_125_1.14``)
     - 2.09e+04 (``tt_27_1.14``)
   * - 10
     - 0.845 (``ff_125_1.14``)
     - 82.1 (``ff_-40_1.26``)
     - 0.328 (``ff_-40_1.26``)
     - 17.1 (``ff_125_1.14``)
     - 21.4 (``ss_-40_1.14``)
     - 51.9 (``ss_-40_1.14``)
     - 22.5 (``ff_27_1.26``)
     - 7.3 (``ss_-40_1.14``)
     - 17.3 (``ss_-40_1.14``)
     - 44.5 (``ff_125_1.14``)
     - 1.72e+04 (``tt_27_1.14``)
   * - 11
     - 0.535 (``ff_125_1.14``)
     - 90.4 (``ff_-40_1.26``)
     - 0.362 (``ff_-40_1.26``)
     - 16.8 (``tt_125_1.14``)
     - 19.2 (``ss_-40_1.14``)
     - 50.1 (``ss_-40_1.14``)
     - 25.8 (``ff_125_1.26``)
     - 11.5 (``ss_-40_1.14``)
     - 14.7 (``ss_-40_1.14``)
     - 57.9 (``ff_125_1.14``)
     - 3.43e+04 (``tt_27_1.14``)
   * - 12
     - 1.04 (``ff_125_1.14``)
     - 79.9 (``ff_-40_1.26``)
     - 0.32 (``ff_-40_1.26``)
     - 17 (``ff_125_1.14``)
     - 21.6 (``ss_-40_1.14``)
     - 54.6 (``ss_-40_1.14``)
     - 21.6 (``ff_125_1.26``)
     - 7.52 (``ss_-40_1.14``)
     - 18.3 (``ss_-40_1.14``)
     - 42.9 (``ff_125_1.14``)
     - 2.42e+04 (``tt_27_1.14``)


Design charts
-------------

Each kept point is drawn at its worst unity-gain frequency and its worst DC gain or supply current, coloured by the first binding row it misses.

.. figure:: sizing/gain_against_ugf.png

.. figure:: sizing/current_against_ugf.png

Schematic
---------

``pamkit size --choose`` writes the point of the Pareto set with the greatest least part of its margins to designs/ota.toml, and the worst figure of each row that its schematic gives over the corners, with its corner and the run that made it, is on doc/block.rst, section Results.

