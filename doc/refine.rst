Refinement
==========

.. This page is written by ``pamkit size --refine --refine-points 2 --trials 24 --seed 20261225`` (pamkit/sizing/refine.py); edit the generator, not the page.

Every number on this page was made by ``pamkit size --refine --refine-points 2 --trials 24 --seed 20261225`` at commit b219df1: Optuna's TPE sampler (seed 20261225 and the point's place after it) ran 24 trials on each point, with ngspice on the schematic for the rows of the loop, cmloop and supply benches at the corners where the model found the point weakest in the rows of each bench, each at both supplies (each row's worst over them is shown), and the model for the offset (3 sigma), the common-mode error and the CMFB loop gain. A part of 1 meets the row with the margin of designs/ota-space.toml, 0 at its limit. A trial short of any margin is pruned.

Point 8
-------

Of 24 trials none met every row with its margin; the trial with the greatest least part is shown.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - corner
     - by
     - part of the margin
   * - ``dc_gain``
     - 53.34
     - ``ff_125_1.14``
     - ngspice
     - 1.11
   * - ``ugf``
     - 25.86
     - ``ff_125_1.14``
     - ngspice
     - 2.93
   * - ``pm``
     - 65.73
     - ``ss_-40_1.26``
     - ngspice
     - 1.15
   * - ``cmfb_pm``
     - 50.71
     - ``ss_-40_1.26``
     - ngspice
     - 0.57
   * - ``supply_current``
     - 140.6
     - ``ff_125_1.26``
     - ngspice
     - 1.25
   * - ``offset``
     - 5.126
     - ``ff_-40_1.26``
     - model
     - 0.58
   * - ``cm_error``
     - -9.954
     - ``ff_125_1.14``
     - model
     - 2.01
   * - ``cmfb_gain``
     - 45.24
     - ``ff_125_1.14``
     - model
     - 4.21

Fingers changed: input 196 to 164, tail 103 to 104, source 64 to 76, sense 12 to 16, tail_replica 8 to 6, source_replica 22 to 16, leg_tail 4 to 3, leg_source 4 to 3, top_bias 7 to 4.

Point 7
-------

Of 24 trials met every row with its margin; the one with the least supply current is shown.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - corner
     - by
     - part of the margin
   * - ``dc_gain``
     - 58.25
     - ``ss_125_1.14``
     - ngspice
     - 2.75
   * - ``ugf``
     - 22.07
     - ``ss_125_1.14``
     - ngspice
     - 1.03
   * - ``pm``
     - 74.1
     - ``ss_125_1.26``
     - ngspice
     - 2.82
   * - ``cmfb_pm``
     - 59.23
     - ``ss_-40_1.26``
     - ngspice
     - 1.42
   * - ``supply_current``
     - 129
     - ``ff_125_1.26``
     - ngspice
     - 2.80
   * - ``offset``
     - 3.484
     - ``ff_-40_1.26``
     - model
     - 1.68
   * - ``cm_error``
     - -7.506
     - ``ss_-40_1.14``
     - model
     - 2.50
   * - ``cmfb_gain``
     - 45.24
     - ``ff_125_1.14``
     - model
     - 4.21

Fingers changed: input 292 to 268, tail 126 to 123, sink 28 to 24, bottom 71 to 57, top 164 to 132, source 36 to 28, correction 32 to 36, cmfb_cascode 45 to 56, cmfb_diode 9 to 11, leg_bottom 2 to 4.

