Refinement
==========

.. This page is written by ``pamkit size --refine --refine-points 2 --trials 24`` (pamkit/sizing/refine.py); edit the generator, not the page.

Every number on this page was made by ``pamkit size --refine --refine-points 2 --trials 24`` at commit beb25a7: Optuna's TPE sampler (seed 20261225 and the point's place after it) ran 24 trials on each point, with ngspice on the schematic for the rows of the loop, cmloop and supply benches at the corners where the model found the point weakest in the rows of each bench, each at both supplies (each row's worst over them is shown), and the model for the offset (3 sigma), the common-mode error and the CMFB loop gain. A part of 1 meets the row with the margin of designs/ota-space.toml, 0 at its limit. A trial short of any margin is pruned.

Point 1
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
     - 56.82
     - ``ff_125_1.14``
     - ngspice
     - 2.27
   * - ``ugf``
     - 22.98
     - ``ss_125_1.14``
     - ngspice
     - 1.49
   * - ``pm``
     - 65.7
     - ``ss_-40_1.26``
     - ngspice
     - 1.14
   * - ``cmfb_pm``
     - 53.83
     - ``ss_-40_1.26``
     - ngspice
     - 0.88
   * - ``supply_current``
     - 143.2
     - ``ff_125_1.26``
     - ngspice
     - 0.91
   * - ``offset``
     - 3.016
     - ``ff_-40_1.26``
     - model
     - 1.99
   * - ``cm_error``
     - -11.88
     - ``ff_125_1.14``
     - model
     - 1.62
   * - ``cmfb_gain``
     - 46.14
     - ``ff_125_1.14``
     - model
     - 4.36

Fingers changed: none.

Point 3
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
     - 57.95
     - ``ff_125_1.14``
     - ngspice
     - 2.65
   * - ``ugf``
     - 25.47
     - ``ss_125_1.14``
     - ngspice
     - 2.73
   * - ``pm``
     - 71.97
     - ``ss_-40_1.14``
     - ngspice
     - 2.39
   * - ``cmfb_pm``
     - 55.03
     - ``ss_-40_1.14``
     - ngspice
     - 1.00
   * - ``supply_current``
     - 133.1
     - ``ff_125_1.26``
     - ngspice
     - 2.25
   * - ``offset``
     - 3.943
     - ``ff_125_1.26``
     - model
     - 1.37
   * - ``cm_error``
     - 0.6464
     - ``ff_125_1.26``
     - model
     - 3.87
   * - ``cmfb_gain``
     - 48.23
     - ``ff_125_1.14``
     - model
     - 4.70

Fingers changed: input 156 to 176, tail 1450 to 1426, bottom 13 to 14, top 169 to 185, source 92 to 96, sense 12 to 8, cmfb_cascode 54 to 49, tail_replica 105 to 79, source_replica 43 to 32, leg_tail 4 to 3, leg_source 4 to 3, leg_bottom 26 to 25, top_bias 7 to 5.

