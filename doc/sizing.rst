Sizing
======

.. This page and its plots are written by ``pamkit size --explore --points 3000000`` (pamkit/sizing/explore.py); edit the generator, not the page.

The half-circuit model of the folded cascode (pamkit/sizing/model.py) is evaluated on random points of the design space in designs/ota-space.toml. Each cascode branch carries a drawn fraction of the current of one input device, from 0.25 to 1. Each point is sized and centred at tt and 27 C and then evaluated on all nine corner tables at 1.14 and 1.26 V with its widths held, every device at the current that its mirror copies there (doc/model.rst). The output common mode is at VDD/2. The input common mode is drawn from 0 to 0.6 V at 1.14 V, and a point whose tail it leaves less than VDSAT plus the saturation margin at the design corner is rejected (``design: tail headroom``). The benches hold it by a series source from each output to the opposite input, so it rises by half of any rise of the supply. A point's figure is its worst over the corners and supplies.

Every number on this page was made by ``pamkit size --explore --points 3000000`` at commit 0f97665 with uncommitted changes. It drew 3000000 points in 536 s and kept 7571 that every corner could bias.

Rejections
----------

A point is counted under the first check it fails: at the design corner while it is sized, then at each corner in the order in which they are evaluated (``ff_125_1.14``, ``ss_-40_1.14``, ``ss_125_1.14``, ``ff_125_1.26`` first, as those that reject the most, then the rest), and last where a layout generator would refuse one of its devices.

.. list-table::
   :header-rows: 1

   * - check
     - points
   * - ``ff_125_1.14: bottom_bias saturation``
     - 674661
   * - ``design: input sized``
     - 427647
   * - ``ff_125_1.14: source_replica saturation``
     - 378946
   * - ``design: tail headroom``
     - 275162
   * - ``ff_125_1.14: input saturation``
     - 173219
   * - ``ff_125_1.14: bottom_replica saturation``
     - 164939
   * - ``ff_125_1.14: top_bias saturation``
     - 157292
   * - ``ff_125_1.14: source saturation``
     - 113747
   * - ``design: bottom sized``
     - 113237
   * - ``ff_125_1.14: sink saturation``
     - 69287
   * - ``ff_125_1.14: tail_replica saturation``
     - 66498
   * - ``ff_125_1.14: correction saturation``
     - 63337
   * - ``ff_125_1.14: top saturation``
     - 61886
   * - ``ff_125_1.14: leg_bottom saturation``
     - 55009
   * - ``ss_-40_1.14: tail saturation``
     - 29105
   * - ``ff_125_1.14: sense saturation``
     - 26757
   * - ``ss_-40_1.14: cmfb loop gain``
     - 20578
   * - ``ff_125_1.14: cmfb_source saturation``
     - 15955
   * - ``ff_125_1.14: cmfb common mode``
     - 13003
   * - ``ss_-40_1.14: sink saturation``
     - 10590
   * - ``layout: tail fits the layout``
     - 9271
   * - ``ff_125_1.14: leg_cascode saturation``
     - 6739
   * - ``ss_-40_1.14: sink_replica saturation``
     - 6733
   * - ``ss_-40_1.14: correction saturation``
     - 6429
   * - ``ss_-40_1.14: leg_cascode saturation``
     - 6316
   * - 51 other checks
     - 46086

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
     - 803
     - 2580
   * - ``ugf``
     - 0.05
     - 260
     - 665
   * - ``pm``
     - 5
     - 5172
     - 6489
   * - ``cmfb_pm``
     - 10
     - 1784
     - 3065
   * - ``supply_current``
     - 0.05
     - 3349
     - 5935
   * - ``offset``
     - 0.25
     - 766
     - 2054
   * - ``cm_error``
     - 0.005
     - 6746
     - 7571
   * - ``cmfb_gain``
     - 6
     - 3857
     - 7571

Points that meet every row: 0 with the margin, 18 at the limit.

Of the points that meet every row at its limit, these miss the margin of each row:

.. list-table::
   :header-rows: 1

   * - row
     - points short of the margin
   * - ``dc_gain``
     - 10
   * - ``ugf``
     - 14
   * - ``pm``
     - 11
   * - ``cmfb_pm``
     - 1
   * - ``supply_current``
     - 15
   * - ``offset``
     - 13
   * - ``cm_error``
     - 2
   * - ``cmfb_gain``
     - 14

Points that meet every row with a part of each margin:

.. list-table::
   :header-rows: 1

   * - part of each margin
     - points
   * - 0
     - 18
   * - 0.1
     - 10
   * - 0.2
     - 5
   * - 0.3
     - 2
   * - 0.5
     - 0
   * - 0.75
     - 0
   * - 1
     - 0

Pareto sets
-----------

The Pareto set holds the points that meet every row with the margin and that no other such point beats in supply current, offset, area and phase margin together. The same set is also taken over the points that meet every row at its limit, for the refinement in ngspice when the first is empty. build/sizing/pareto.npz holds both, the second under names that start with ``limit_``. Each figure below is the worst over the corners, with its corner. The second table of each set holds the figures of the stretch rows, which reject no point: the swing that the headroom and the CMFB's linear range allow, the input noise at 1 MHz with each pair's share of it (the input pair's least share and the others' greatest), the differential slew rate and the settling time to 0.1 % of a 0.4 V differential step (doc/model.rst).

Set with the margins: 0 points.

Set at the limits: 10 points.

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
     - 149 (``ff_125_1.26``)
     - 4.76 (``ff_-40_1.26``)
     - 1.12e+04 (``tt_27_1.14``)
     - 62.8 (``tt_-40_1.26``)
     - 21.6 (``ff_125_1.14``)
     - 53 (``ff_125_1.14``)
     - 61.7 (``ss_27_1.14``)
     - 10.8 (``ff_-40_1.26``)
     - 22 (``ss_-40_1.14``)
     - 39.7 (``ff_-40_1.26``)
   * - 2
     - 148 (``ff_125_1.26``)
     - 3.89 (``ff_-40_1.26``)
     - 1.68e+04 (``tt_27_1.14``)
     - 64.7 (``ss_-40_1.26``)
     - 20.5 (``ss_125_1.14``)
     - 55.2 (``ff_125_1.14``)
     - 60.4 (``ss_27_1.14``)
     - 8.78 (``ff_-40_1.26``)
     - 25.9 (``ss_-40_1.14``)
     - 29 (``ff_-40_1.26``)
   * - 3
     - 136 (``ff_125_1.26``)
     - 4.25 (``ff_-40_1.26``)
     - 2.49e+04 (``tt_27_1.14``)
     - 62.1 (``ss_-40_1.26``)
     - 20.7 (``ss_125_1.14``)
     - 52.5 (``ff_125_1.14``)
     - 58.1 (``ss_-40_1.14``)
     - -18.9 (``ff_125_1.14``)
     - 26.5 (``ss_-40_1.14``)
     - 36.4 (``ff_125_1.14``)
   * - 4
     - 144 (``ff_125_1.26``)
     - 4.41 (``ff_-40_1.26``)
     - 1.39e+04 (``tt_27_1.14``)
     - 71.2 (``ss_125_1.26``)
     - 20.4 (``ss_125_1.14``)
     - 52.4 (``ff_125_1.14``)
     - 68.8 (``ss_27_1.14``)
     - -11.1 (``ss_125_1.14``)
     - 23.7 (``ss_-40_1.14``)
     - 33.5 (``ss_125_1.14``)
   * - 5
     - 147 (``ff_125_1.26``)
     - 5.9 (``ff_-40_1.26``)
     - 1.72e+04 (``tt_27_1.14``)
     - 72.6 (``ss_125_1.26``)
     - 20.3 (``ss_125_1.14``)
     - 53 (``ff_125_1.14``)
     - 65.6 (``ss_-40_1.14``)
     - 17.4 (``ff_125_1.26``)
     - 20.9 (``ss_-40_1.14``)
     - 43.1 (``ff_125_1.26``)
   * - 6
     - 140 (``ff_125_1.26``)
     - 5.85 (``ff_-40_1.26``)
     - 2e+04 (``tt_27_1.14``)
     - 62.4 (``ss_125_1.26``)
     - 21.8 (``ff_125_1.14``)
     - 52.6 (``ff_125_1.14``)
     - 50.4 (``ss_27_1.14``)
     - 5.96 (``ff_125_1.26``)
     - 26.2 (``ss_-40_1.14``)
     - 36.3 (``ff_125_1.26``)
   * - 7
     - 143 (``ff_125_1.26``)
     - 4.69 (``ff_-40_1.26``)
     - 2.05e+04 (``tt_27_1.14``)
     - 68.1 (``ss_-40_1.26``)
     - 20.3 (``ss_125_1.14``)
     - 54.4 (``ff_125_1.14``)
     - 57.5 (``ss_27_1.14``)
     - -10.4 (``ss_125_1.14``)
     - 23.8 (``ss_-40_1.14``)
     - 33 (``ss_125_1.14``)
   * - 8
     - 148 (``ff_125_1.26``)
     - 4.33 (``ff_-40_1.26``)
     - 1.45e+04 (``tt_27_1.14``)
     - 60.2 (``ss_-40_1.26``)
     - 21.8 (``ff_125_1.14``)
     - 51.9 (``ff_125_1.14``)
     - 61.5 (``ss_-40_1.14``)
     - -12.3 (``ss_125_1.14``)
     - 26.3 (``ss_-40_1.14``)
     - 34.6 (``ss_125_1.14``)
   * - 9
     - 144 (``ff_125_1.26``)
     - 5.85 (``ff_125_1.26``)
     - 1.54e+04 (``tt_27_1.14``)
     - 69.1 (``tt_-40_1.26``)
     - 20.2 (``ff_125_1.14``)
     - 54.4 (``ff_125_1.14``)
     - 68.6 (``ss_27_1.14``)
     - -10.3 (``ss_27_1.14``)
     - 21.2 (``ss_-40_1.14``)
     - 41.4 (``ff_125_1.26``)
   * - 10
     - 142 (``ff_125_1.26``)
     - 4.87 (``ff_-40_1.26``)
     - 1.9e+04 (``tt_27_1.14``)
     - 68.8 (``ss_125_1.26``)
     - 20 (``ff_125_1.14``)
     - 50.1 (``ff_125_1.14``)
     - 62.1 (``ss_-40_1.14``)
     - 9.07 (``ff_125_1.26``)
     - 27.8 (``ss_-40_1.14``)
     - 34.1 (``ff_125_1.26``)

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
     - 0.384 (``ff_125_1.14``)
     - 85 (``ff_-40_1.26``)
     - 0.34 (``ff_-40_1.26``)
     - 17.2 (``ff_125_1.14``)
     - 23.4 (``ss_-40_1.14``)
     - 50.9 (``ss_-40_1.14``)
     - 24.8 (``ff_27_1.26``)
     - 4.89 (``ss_-40_1.14``)
     - 17.3 (``ss_-40_1.14``)
     - 55.5 (``ss_125_1.14``)
     - 1.12e+04 (``tt_27_1.14``)
   * - 2
     - 0.492 (``ff_125_1.14``)
     - 84.3 (``ff_-40_1.14``)
     - 0.337 (``ff_-40_1.14``)
     - 16.5 (``ff_125_1.14``)
     - 20.8 (``ss_-40_1.14``)
     - 55 (``ss_-40_1.14``)
     - 22.6 (``ff_-40_1.26``)
     - 5.03 (``ss_125_1.14``)
     - 14.8 (``ss_125_1.14``)
     - 60.6 (``ss_125_1.14``)
     - 1.68e+04 (``tt_27_1.14``)
   * - 3
     - 0.314 (``ff_125_1.14``)
     - 74.3 (``ff_-40_1.14``)
     - 0.297 (``ff_-40_1.14``)
     - 16.7 (``ss_125_1.14``)
     - 18.8 (``ss_-40_1.14``)
     - 60.4 (``ss_-40_1.14``)
     - 20.8 (``ff_-40_1.26``)
     - 4.25 (``ss_125_1.14``)
     - 15.1 (``ss_-40_1.14``)
     - 61.5 (``ss_125_1.14``)
     - 2.49e+04 (``tt_27_1.14``)
   * - 4
     - 0.796 (``ff_125_1.14``)
     - 80.7 (``ff_-40_1.26``)
     - 0.323 (``ff_-40_1.26``)
     - 19.2 (``ff_125_1.14``)
     - 18.5 (``ss_-40_1.14``)
     - 57.9 (``ss_-40_1.14``)
     - 19.7 (``ff_-40_1.26``)
     - 7.6 (``ss_125_1.14``)
     - 16.3 (``ss_-40_1.14``)
     - 49.1 (``ss_125_1.14``)
     - 1.39e+04 (``tt_27_1.14``)
   * - 5
     - 0.971 (``ff_125_1.14``)
     - 86.4 (``ff_-40_1.26``)
     - 0.346 (``ff_-40_1.26``)
     - 20.4 (``ss_125_1.14``)
     - 15.1 (``ss_-40_1.14``)
     - 58.5 (``ss_-40_1.14``)
     - 24.6 (``ff_125_1.26``)
     - 10.3 (``ss_-40_1.14``)
     - 16.1 (``ss_-40_1.14``)
     - 46.2 (``ss_125_1.14``)
     - 1.72e+04 (``tt_27_1.14``)
   * - 6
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
   * - 7
     - 0.533 (``ff_125_1.14``)
     - 84.3 (``ff_-40_1.14``)
     - 0.337 (``ff_-40_1.14``)
     - 17.6 (``ff_125_1.14``)
     - 16.5 (``ss_-40_1.14``)
     - 55.9 (``ss_-40_1.14``)
     - 24.5 (``ff_-40_1.26``)
     - 7.12 (``ss_-40_1.14``)
     - 15.3 (``ss_-40_1.14``)
     - 53.7 (``ss_125_1.14``)
     - 2.05e+04 (``tt_27_1.14``)
   * - 8
     - 0.413 (``ff_125_1.14``)
     - 86.5 (``ff_-40_1.26``)
     - 0.346 (``ff_-40_1.26``)
     - 16.1 (``ff_125_1.14``)
     - 19.6 (``ss_-40_1.14``)
     - 56.5 (``ss_-40_1.14``)
     - 22.3 (``ff_-40_1.26``)
     - 5.51 (``ss_-40_1.14``)
     - 16.6 (``ss_-40_1.14``)
     - 61.3 (``ss_125_1.14``)
     - 1.45e+04 (``tt_27_1.14``)
   * - 9
     - 0.714 (``ff_125_1.14``)
     - 76.8 (``ff_-40_1.14``)
     - 0.307 (``ff_-40_1.14``)
     - 19.7 (``ff_125_1.14``)
     - 21.2 (``ss_-40_1.14``)
     - 55 (``ss_-40_1.14``)
     - 22.8 (``ff_125_1.26``)
     - 6.84 (``ss_125_1.14``)
     - 17 (``ss_-40_1.14``)
     - 50.9 (``ss_125_1.14``)
     - 1.54e+04 (``tt_27_1.14``)
   * - 10
     - 0.642 (``ff_125_1.14``)
     - 81.1 (``ff_-40_1.26``)
     - 0.324 (``ff_-40_1.26``)
     - 18.4 (``ss_125_1.14``)
     - 17.3 (``ss_-40_1.14``)
     - 57.2 (``ss_-40_1.14``)
     - 22.4 (``ff_125_1.26``)
     - 8.46 (``ss_-40_1.14``)
     - 15.4 (``ss_-40_1.14``)
     - 53.3 (``ss_125_1.14``)
     - 1.9e+04 (``tt_27_1.14``)


Design charts
-------------

Each kept point is drawn at its worst unity-gain frequency and its worst DC gain or supply current, coloured by the first binding row it misses.

.. figure:: sizing/gain_against_ugf.png

.. figure:: sizing/current_against_ugf.png

Schematic
---------

``pamkit size --choose`` writes the point of the Pareto set with the greatest least part of its margins to designs/ota.toml, and the worst figure of each row that its schematic gives over the corners, with its corner and the run that made it, is on doc/block.rst, section Results.

