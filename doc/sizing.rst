Sizing
======

.. This page and its plots are written by ``pamkit size --explore --points 3000000`` (pamkit/sizing/explore.py); edit the generator, not the page.

The half-circuit model of the folded cascode (pamkit/sizing/model.py) is evaluated on random points of the design space in designs/ota-space.toml. Each cascode branch carries a drawn fraction of the current of one input device, from 0.25 to 1. Each point is sized and centred at tt and 27 C and then evaluated on all nine corner tables at 1.14 and 1.26 V with its widths held, every device at the current that its mirror copies there (doc/model.rst). The output common mode is at VDD/2. The input common mode is drawn from 0 to 0.6 V at 1.14 V, and a point whose tail it leaves less than VDSAT plus the saturation margin at the design corner is rejected (``design: tail headroom``). The benches hold it by a series source from each output to the opposite input, so it rises by half of any rise of the supply. A point's figure is its worst over the corners and supplies.

Every number on this page was made by ``pamkit size --explore --points 3000000`` at commit 8e03b88 with uncommitted changes. It drew 3000000 points in 544 s and kept 34317 that every corner could bias.

Rejections
----------

A point is counted under the first check it fails: at the design corner while it is sized, then at each corner in the order in which they are evaluated (``ff_125_1.14``, ``ss_-40_1.14``, ``ss_125_1.14``, ``ff_125_1.26`` first, as those that reject the most, then the rest), and last where a layout generator would refuse one of its devices.

.. list-table::
   :header-rows: 1

   * - check
     - points
   * - ``ff_125_1.14: bottom_bias saturation``
     - 674339
   * - ``design: input sized``
     - 426402
   * - ``ff_125_1.14: source_replica saturation``
     - 378746
   * - ``design: tail headroom``
     - 275275
   * - ``ff_125_1.14: input saturation``
     - 178934
   * - ``ff_125_1.14: top_bias saturation``
     - 157301
   * - ``ff_125_1.14: bottom_replica saturation``
     - 150057
   * - ``ff_125_1.14: source saturation``
     - 116562
   * - ``design: bottom sized``
     - 113272
   * - ``ff_125_1.14: tail_replica saturation``
     - 66527
   * - ``ff_125_1.14: correction saturation``
     - 64891
   * - ``ff_125_1.14: top saturation``
     - 64202
   * - ``ff_125_1.14: sink saturation``
     - 53753
   * - ``ff_125_1.14: leg_bottom saturation``
     - 49141
   * - ``ss_-40_1.14: tail saturation``
     - 30341
   * - ``ff_125_1.14: sense saturation``
     - 27772
   * - ``ss_-40_1.14: cmfb loop gain``
     - 20740
   * - ``ff_125_1.14: sink_replica saturation``
     - 18765
   * - ``ff_125_1.14: cmfb_source saturation``
     - 17599
   * - ``ff_125_1.14: cmfb common mode``
     - 13915
   * - ``ss_-40_1.14: sink saturation``
     - 8950
   * - ``ss_-40_1.14: correction saturation``
     - 6988
   * - ``ss_-40_1.14: sink_replica saturation``
     - 6759
   * - ``ff_125_1.14: leg_cascode saturation``
     - 6511
   * - ``ss_-40_1.14: leg_cascode saturation``
     - 6448
   * - 45 other checks
     - 31493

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
     - 8692
     - 17533
   * - ``ugf``
     - 0.05
     - 565
     - 1285
   * - ``pm``
     - 5
     - 15070
     - 20646
   * - ``cmfb_pm``
     - 10
     - 6450
     - 13039
   * - ``supply_current``
     - 0.05
     - 15199
     - 26331
   * - ``offset``
     - 0.25
     - 5707
     - 11667
   * - ``cm_error``
     - 0.005
     - 27261
     - 34317
   * - ``cmfb_gain``
     - 6
     - 18757
     - 34317

Points that meet every row: 0 with the margin, 26 at the limit.

Of the points that meet every row at its limit, these miss the margin of each row:

.. list-table::
   :header-rows: 1

   * - row
     - points short of the margin
   * - ``dc_gain``
     - 15
   * - ``ugf``
     - 17
   * - ``pm``
     - 14
   * - ``cmfb_pm``
     - 5
   * - ``supply_current``
     - 18
   * - ``offset``
     - 24
   * - ``cm_error``
     - 1
   * - ``cmfb_gain``
     - 16

Points that meet every row with a part of each margin:

.. list-table::
   :header-rows: 1

   * - part of each margin
     - points
   * - 0
     - 26
   * - 0.1
     - 15
   * - 0.2
     - 8
   * - 0.3
     - 6
   * - 0.5
     - 1
   * - 0.75
     - 1
   * - 1
     - 0

Pareto sets
-----------

The Pareto set holds the points that meet every row with the margin and that no other such point beats in supply current, offset, area and phase margin together. The same set is also taken over the points that meet every row at its limit, for the refinement in ngspice when the first is empty. build/sizing/pareto.npz holds both, the second under names that start with ``limit_``. Each figure below is the worst over the corners, with its corner. The second table of each set holds the figures of the stretch rows, which reject no point: the swing that the headroom and the CMFB's linear range allow, the input noise at 1 MHz with each pair's share of it (the input pair's least share and the others' greatest), the differential slew rate and the settling time to 0.1 % of a 0.4 V differential step (doc/model.rst).

Set with the margins: 0 points.

Set at the limits: 11 points.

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
     - 128 (``ff_125_1.26``)
     - 5.8 (``ff_-40_1.26``)
     - 2.63e+04 (``tt_27_1.14``)
     - 67 (``ss_-40_1.26``)
     - 20.8 (``ss_125_1.14``)
     - 50.9 (``ff_125_1.14``)
     - 48 (``ss_-40_1.14``)
     - 6.09 (``ff_-40_1.26``)
     - 28.4 (``ss_-40_1.14``)
     - 30.9 (``ff_-40_1.26``)
   * - 2
     - 146 (``ff_125_1.26``)
     - 4.77 (``ff_27_1.26``)
     - 1.12e+04 (``tt_27_1.14``)
     - 62.4 (``ss_-40_1.26``)
     - 21.6 (``ff_125_1.14``)
     - 53.6 (``ff_125_1.14``)
     - 62.1 (``ss_27_1.14``)
     - -9.81 (``ss_125_1.14``)
     - 22.1 (``ss_-40_1.14``)
     - 40 (``ss_125_1.14``)
   * - 3
     - 142 (``ff_125_1.26``)
     - 4.42 (``ff_-40_1.26``)
     - 1.41e+04 (``tt_27_1.14``)
     - 70.3 (``ss_-40_1.26``)
     - 20.3 (``ss_125_1.14``)
     - 52.4 (``ss_-40_1.14``)
     - 68.6 (``ss_27_1.14``)
     - -11.3 (``ss_125_1.14``)
     - 23.7 (``ss_-40_1.14``)
     - 33.8 (``ff_-40_1.26``)
   * - 4
     - 146 (``ff_125_1.26``)
     - 3.98 (``ff_-40_1.26``)
     - 2.07e+04 (``tt_27_1.14``)
     - 60.1 (``ss_-40_1.26``)
     - 20.7 (``ss_125_1.14``)
     - 53.4 (``ff_125_1.14``)
     - 55.4 (``ss_-40_1.14``)
     - -10.7 (``ss_125_1.14``)
     - 20.1 (``ss_-40_1.14``)
     - 32.8 (``ss_125_1.14``)
   * - 5
     - 144 (``ff_125_1.26``)
     - 5.91 (``ff_-40_1.26``)
     - 1.77e+04 (``tt_27_1.14``)
     - 71.9 (``ss_125_1.26``)
     - 20.3 (``ss_125_1.14``)
     - 52.5 (``ss_-40_1.14``)
     - 65.9 (``ss_-40_1.14``)
     - 17.7 (``ff_125_1.26``)
     - 20.9 (``ss_-40_1.14``)
     - 43.4 (``ff_125_1.26``)
   * - 6
     - 141 (``ff_125_1.26``)
     - 4.89 (``ff_-40_1.26``)
     - 2.06e+04 (``tt_27_1.14``)
     - 64.5 (``ss_-40_1.26``)
     - 20.3 (``ss_125_1.14``)
     - 53.3 (``ff_125_1.14``)
     - 63.1 (``ss_-40_1.14``)
     - 9.24 (``ff_-40_1.26``)
     - 21.7 (``ss_-40_1.14``)
     - 28.6 (``ff_-40_1.26``)
   * - 7
     - 140 (``ff_125_1.26``)
     - 5.07 (``ff_-40_1.26``)
     - 3.82e+04 (``tt_27_1.14``)
     - 61.6 (``ss_-40_1.26``)
     - 20.9 (``ss_125_1.14``)
     - 53.8 (``ff_125_1.14``)
     - 59.6 (``ss_27_1.14``)
     - 10.6 (``ff_-40_1.26``)
     - 25 (``ss_-40_1.14``)
     - 40 (``ff_125_1.26``)
   * - 8
     - 139 (``ff_125_1.26``)
     - 4.63 (``ff_-40_1.26``)
     - 4.94e+04 (``tt_27_1.14``)
     - 65.9 (``ss_125_1.26``)
     - 20.8 (``ss_125_1.14``)
     - 54.5 (``ff_125_1.14``)
     - 49.6 (``ss_-40_1.14``)
     - 13.3 (``ff_-40_1.26``)
     - 26.5 (``ss_-40_1.14``)
     - 36.7 (``ff_125_1.26``)
   * - 9
     - 137 (``ff_125_1.26``)
     - 5.85 (``ff_-40_1.26``)
     - 2e+04 (``tt_27_1.14``)
     - 62.4 (``ss_125_1.26``)
     - 21.8 (``ff_125_1.14``)
     - 52.6 (``ff_125_1.14``)
     - 50.4 (``ss_27_1.14``)
     - 5.96 (``ff_125_1.26``)
     - 26.2 (``ss_-40_1.14``)
     - 36.3 (``ff_125_1.26``)
   * - 10
     - 138 (``ff_125_1.26``)
     - 5.35 (``ff_-40_1.26``)
     - 2.75e+04 (``tt_27_1.14``)
     - 71.3 (``ss_-40_1.26``)
     - 20.8 (``ss_125_1.14``)
     - 51.8 (``ff_125_1.14``)
     - 64 (``ss_-40_1.14``)
     - 9.72 (``ff_-40_1.26``)
     - 29.3 (``ss_-40_1.14``)
     - 29.6 (``ff_-40_1.26``)
   * - 11
     - 149 (``ff_125_1.26``)
     - 5.63 (``ff_-40_1.26``)
     - 1.55e+04 (``tt_27_1.14``)
     - 71.3 (``ss_125_1.26``)
     - 22.1 (``ss_125_1.14``)
     - 51.4 (``ff_125_1.14``)
     - 48 (``ss_-40_1.14``)
     - 7.16 (``ff_125_1.26``)
     - 20.8 (``ss_-40_1.14``)
     - 24.9 (``ff_125_1.26``)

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
     - 0.972 (``ff_125_1.14``)
     - 91.8 (``ff_-40_1.26``)
     - 0.367 (``ff_-40_1.26``)
     - 17.6 (``ff_125_1.14``)
     - 18.5 (``ss_-40_1.14``)
     - 53.7 (``ss_-40_1.14``)
     - 25.2 (``ff_125_1.26``)
     - 8.15 (``ss_-40_1.14``)
     - 15.1 (``ss_-40_1.14``)
     - 54.6 (``ss_125_1.14``)
     - 2.63e+04 (``tt_27_1.14``)
   * - 2
     - 0.384 (``ff_125_1.14``)
     - 85 (``ff_-40_1.26``)
     - 0.34 (``ff_-40_1.26``)
     - 17.1 (``ff_125_1.14``)
     - 23.4 (``ss_-40_1.14``)
     - 51.1 (``ss_-40_1.14``)
     - 25.1 (``ff_27_1.26``)
     - 4.9 (``ss_-40_1.14``)
     - 17.1 (``ss_-40_1.14``)
     - 57.3 (``ss_125_1.14``)
     - 1.12e+04 (``tt_27_1.14``)
   * - 3
     - 0.795 (``ff_125_1.14``)
     - 80.7 (``ff_-40_1.26``)
     - 0.323 (``ff_-40_1.26``)
     - 19.2 (``ff_125_1.14``)
     - 18.5 (``ss_-40_1.14``)
     - 58 (``ss_-40_1.14``)
     - 19.7 (``ff_-40_1.26``)
     - 7.6 (``ss_125_1.14``)
     - 16.3 (``ss_-40_1.14``)
     - 50.5 (``ss_125_1.14``)
     - 1.41e+04 (``tt_27_1.14``)
   * - 4
     - 1.11 (``ff_125_1.14``)
     - 83.2 (``ff_-40_1.26``)
     - 0.333 (``ff_-40_1.26``)
     - 17.4 (``ss_125_1.14``)
     - 16.6 (``ss_-40_1.14``)
     - 59.6 (``ss_-40_1.14``)
     - 22 (``ff_125_1.26``)
     - 7.96 (``ss_-40_1.14``)
     - 15.6 (``ss_-40_1.14``)
     - 64.4 (``ss_125_1.14``)
     - 2.07e+04 (``tt_27_1.14``)
   * - 5
     - 0.972 (``ff_125_1.14``)
     - 86.4 (``ff_-40_1.26``)
     - 0.346 (``ff_-40_1.26``)
     - 20.4 (``ss_125_1.14``)
     - 15.1 (``ss_-40_1.14``)
     - 58.1 (``ss_-40_1.14``)
     - 24.6 (``ff_125_1.26``)
     - 10.3 (``ss_-40_1.14``)
     - 16.1 (``ss_-40_1.14``)
     - 47.4 (``ss_125_1.14``)
     - 1.77e+04 (``tt_27_1.14``)
   * - 6
     - 1.11 (``ff_125_1.14``)
     - 82 (``ff_-40_1.26``)
     - 0.328 (``ff_-40_1.26``)
     - 19.8 (``ff_125_1.14``)
     - 16.3 (``ss_-40_1.14``)
     - 57.8 (``ss_-40_1.14``)
     - 21 (``ff_125_1.26``)
     - 9.86 (``ss_-40_1.14``)
     - 16.5 (``ss_-40_1.14``)
     - 56.5 (``ss_125_1.14``)
     - 2.06e+04 (``tt_27_1.14``)
   * - 7
     - 0.654 (``ff_125_1.14``)
     - 86.7 (``ff_-40_1.26``)
     - 0.347 (``ff_-40_1.26``)
     - 17.3 (``ss_125_1.14``)
     - 17.8 (``ss_-40_1.14``)
     - 56 (``ss_-40_1.14``)
     - 23.2 (``ff_-40_1.26``)
     - 7.33 (``ss_-40_1.14``)
     - 16 (``ss_-40_1.14``)
     - 61.6 (``ss_125_1.14``)
     - 3.82e+04 (``tt_27_1.14``)
   * - 8
     - 0.579 (``ff_125_1.14``)
     - 86.1 (``ff_-40_1.14``)
     - 0.345 (``ff_-40_1.14``)
     - 15.2 (``ff_125_1.14``)
     - 22 (``ss_-40_1.14``)
     - 44.3 (``ss_-40_1.14``)
     - 31.9 (``ff_-40_1.26``)
     - 4.66 (``ss_125_1.14``)
     - 14.8 (``ss_-40_1.14``)
     - 58 (``ss_125_1.14``)
     - 4.94e+04 (``tt_27_1.14``)
   * - 9
     - 1.01 (``ff_125_1.14``)
     - 90.9 (``ff_-40_1.26``)
     - 0.364 (``ff_-40_1.26``)
     - 15.4 (``ff_125_1.14``)
     - 20.9 (``ss_-40_1.14``)
     - 44.4 (``ss_-40_1.14``)
     - 32.6 (``ff_27_1.26``)
     - 6.15 (``ss_-40_1.14``)
     - 15.7 (``ss_-40_1.14``)
     - 59.8 (``ss_125_1.14``)
     - 2e+04 (``tt_27_1.14``)
   * - 10
     - 0.671 (``ff_125_1.14``)
     - 75.7 (``ff_-40_1.14``)
     - 0.303 (``ff_-40_1.14``)
     - 19.2 (``ff_125_1.14``)
     - 16.7 (``ss_-40_1.14``)
     - 56.4 (``ss_-40_1.14``)
     - 21.9 (``ff_125_1.26``)
     - 8.72 (``ss_-40_1.14``)
     - 16.3 (``ss_-40_1.14``)
     - 47.8 (``ss_125_1.14``)
     - 2.75e+04 (``tt_27_1.14``)
   * - 11
     - 0.392 (``ff_125_1.14``)
     - 88.6 (``ff_-40_1.14``)
     - 0.354 (``ff_-40_1.14``)
     - 19.4 (``ss_125_1.14``)
     - 16.3 (``ss_-40_1.14``)
     - 61.5 (``ss_-40_1.14``)
     - 22.8 (``ff_125_1.26``)
     - 6.51 (``ss_-40_1.14``)
     - 17.7 (``ss_-40_1.14``)
     - 44.3 (``ss_125_1.14``)
     - 1.55e+04 (``tt_27_1.14``)


Design charts
-------------

Each kept point is drawn at its worst unity-gain frequency and its worst DC gain or supply current, coloured by the first binding row it misses.

.. figure:: sizing/gain_against_ugf.png

.. figure:: sizing/current_against_ugf.png

Schematic
---------

``pamkit size --choose`` writes the point of the Pareto set with the greatest least part of its margins to designs/ota.toml, and the worst figure of each row that its schematic gives over the corners, with its corner and the run that made it, is on doc/block.rst, section Results.

