Sizing
======

.. This page and its plots are written by ``pamkit size --explore`` (pamkit/sizing/explore.py); edit the generator, not the page.

The half-circuit model of the folded cascode (pamkit/sizing/model.py) is evaluated on random points of the design space in designs/ota-space.toml. Each cascode branch carries a drawn fraction of the current of one input device, from 0.25 to 1. Each point is sized and centred at tt and 27 C and then evaluated on all nine corner tables at 1.14 and 1.26 V with its widths held, every device at the current that its mirror copies there (doc/model.rst). The output common mode is at VDD/2. The input common mode is drawn from 0 to 0.6 V at 1.14 V, and a point whose tail it leaves less than VDSAT plus the saturation margin at the design corner is rejected (``design: tail headroom``). The benches hold it by a series source from each output to the opposite input, so it rises by half of any rise of the supply. A point's figure is its worst over the corners and supplies.

Every number on this page was made by ``pamkit size --explore`` at commit 7ee44f6. It drew 1000000 points in 349 s and kept 11444 that every corner could bias.

Rejections
----------

A point is counted under the first check it fails: at the design corner while it is sized, then at each corner in the order in which they are evaluated (``ff_125_1.14``, ``ss_-40_1.14``, ``ss_125_1.14``, ``ff_125_1.26`` first, as those that reject the most, then the rest), and last where a layout generator would refuse one of its devices.

.. list-table::
   :header-rows: 1

   * - check
     - points
   * - ``ff_125_1.14: bottom_bias saturation``
     - 224380
   * - ``design: input sized``
     - 142414
   * - ``ff_125_1.14: source_replica saturation``
     - 126544
   * - ``design: tail headroom``
     - 91688
   * - ``ff_125_1.14: input saturation``
     - 59489
   * - ``ff_125_1.14: top_bias saturation``
     - 52388
   * - ``ff_125_1.14: bottom_replica saturation``
     - 50032
   * - ``ff_125_1.14: source saturation``
     - 38745
   * - ``design: bottom sized``
     - 37623
   * - ``ff_125_1.14: tail_replica saturation``
     - 22174
   * - ``ff_125_1.14: correction saturation``
     - 21690
   * - ``ff_125_1.14: top saturation``
     - 21657
   * - ``ff_125_1.14: sink saturation``
     - 18009
   * - ``ff_125_1.14: leg_bottom saturation``
     - 16405
   * - ``ss_-40_1.14: tail saturation``
     - 10031
   * - ``ff_125_1.14: sense saturation``
     - 9299
   * - ``ss_-40_1.14: cmfb loop gain``
     - 6918
   * - ``ff_125_1.14: sink_replica saturation``
     - 6193
   * - ``ff_125_1.14: cmfb_source saturation``
     - 5817
   * - ``ff_125_1.14: cmfb common mode``
     - 4578
   * - ``ss_-40_1.14: sink saturation``
     - 3027
   * - ``ss_-40_1.14: correction saturation``
     - 2289
   * - ``ss_-40_1.14: sink_replica saturation``
     - 2277
   * - ``ss_-40_1.14: leg_cascode saturation``
     - 2185
   * - ``ff_125_1.14: leg_cascode saturation``
     - 2164
   * - 42 other checks
     - 10540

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
     - 2897
     - 5812
   * - ``ugf``
     - 0.05
     - 184
     - 437
   * - ``pm``
     - 5
     - 4955
     - 6772
   * - ``cmfb_pm``
     - 10
     - 2160
     - 4431
   * - ``supply_current``
     - 0.05
     - 5084
     - 8767
   * - ``offset``
     - 0.25
     - 1926
     - 3922
   * - ``cm_error``
     - 0.005
     - 9027
     - 11444
   * - ``cmfb_gain``
     - 6
     - 6297
     - 11444

Points that meet every row: 0 with the margin, 6 at the limit.

Of the points that meet every row at its limit, these miss the margin of each row:

.. list-table::
   :header-rows: 1

   * - row
     - points short of the margin
   * - ``dc_gain``
     - 4
   * - ``ugf``
     - 4
   * - ``pm``
     - 3
   * - ``cmfb_pm``
     - 2
   * - ``supply_current``
     - 5
   * - ``offset``
     - 6
   * - ``cm_error``
     - 0
   * - ``cmfb_gain``
     - 4

Points that meet every row with a part of each margin:

.. list-table::
   :header-rows: 1

   * - part of each margin
     - points
   * - 0
     - 6
   * - 0.1
     - 4
   * - 0.2
     - 1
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

The Pareto set holds the points that meet every row with the margin and that no other such point beats in supply current, offset, area and phase margin together. The same set is also taken over the points that meet every row at its limit, for the refinement in ngspice when the first is empty. build/sizing/pareto.npz holds both, the second under names that start with ``limit_``. Each figure below is the worst over the corners, with its corner. The second table of each set holds the figures of the stretch rows, which reject no point: the swing that the headroom and the CMFB's linear range allow, the input noise at 1 MHz with each pair's share of it (the input pair's least share and the others' greatest), the differential slew rate and the settling time to 0.1 % of a 0.4 V differential step (doc/model.rst).

Set with the margins: 0 points.

Set at the limits: 4 points.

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
     - 147 (``ff_125_1.26``)
     - 4.92 (``ff_-40_1.26``)
     - 3.31e+04 (``tt_27_1.14``)
     - 63 (``ss_27_1.26``)
     - 20 (``ss_125_1.14``)
     - 52.9 (``ff_125_1.14``)
     - 63.9 (``ss_125_1.26``)
     - 10.7 (``ff_-40_1.26``)
     - 26 (``ss_-40_1.14``)
     - 34.5 (``ff_-40_1.26``)
   * - 2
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
   * - 3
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
   * - 4
     - 146 (``ff_125_1.26``)
     - 5.73 (``ff_27_1.26``)
     - 7e+04 (``tt_27_1.14``)
     - 69.3 (``ss_-40_1.26``)
     - 20.6 (``ss_125_1.14``)
     - 50.8 (``ss_-40_1.14``)
     - 60.4 (``ss_27_1.14``)
     - -7.98 (``ss_125_1.14``)
     - 24.2 (``ss_-40_1.14``)
     - 28.4 (``ff_125_1.26``)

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
     - 0.913 (``ff_125_1.14``)
     - 93.5 (``ff_-40_1.26``)
     - 0.374 (``ff_-40_1.26``)
     - 16.7 (``ff_125_1.14``)
     - 20.1 (``ss_-40_1.14``)
     - 53.8 (``ss_-40_1.14``)
     - 22.8 (``ff_-40_1.26``)
     - 5.82 (``ss_-40_1.14``)
     - 16.8 (``ss_-40_1.14``)
     - 61 (``ss_125_1.14``)
     - 3.31e+04 (``tt_27_1.14``)
   * - 2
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
   * - 3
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
   * - 4
     - 1.05 (``ff_125_1.14``)
     - 82 (``ff_-40_1.26``)
     - 0.328 (``ff_-40_1.26``)
     - 21.2 (``ff_125_1.14``)
     - 18 (``ss_-40_1.14``)
     - 55.2 (``ss_-40_1.14``)
     - 22.6 (``ff_125_1.26``)
     - 9.28 (``ss_-40_1.14``)
     - 18 (``ss_-40_1.14``)
     - 48.6 (``ss_125_1.14``)
     - 7e+04 (``tt_27_1.14``)


Design charts
-------------

Each kept point is drawn at its worst unity-gain frequency and its worst DC gain or supply current, coloured by the first binding row it misses.

.. figure:: sizing/gain_against_ugf.png

.. figure:: sizing/current_against_ugf.png

Schematic
---------

``pamkit size --choose`` writes the point of the Pareto set with the greatest least part of its margins to designs/ota.toml, and the worst figure of each row that its schematic gives over the corners, with its corner and the run that made it, is on doc/block.rst, section Results.

