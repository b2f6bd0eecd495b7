Refinement
==========

.. This page is written by ``pamkit size --refine --refine-points 1 --trials 40`` (pamkit/sizing/refine.py); edit the generator, not the page.

Every number on this page was made by ``pamkit size --refine --refine-points 1 --trials 40`` at commit 1e5ba28: Optuna's TPE sampler (seed 20261225 and the point's place after it) ran 40 trials on each point, with ngspice on the schematic for the rows of the loop, cmloop and supply benches at the corners where the model found the point weakest in the rows of each bench (each row's worst over them is shown), and the model for the offset (3 sigma) and the common-mode spread. A part of 1 meets the row with the margin of designs/ota-space.toml, 0 at its limit. A trial short of any margin is pruned.

Point 5
-------

Of 40 trials none met every row with its margin; the trial with the greatest least part is shown.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - corner
     - by
     - part of the margin
   * - ``dc_gain``
     - 52.18
     - ``ff_125_1.14``
     - ngspice
     - 0.73
   * - ``ugf``
     - 21.23
     - ``ss_125_1.14``
     - ngspice
     - 1.23
   * - ``pm``
     - 82.3
     - ``ss_-40_1.14``
     - ngspice
     - 4.46
   * - ``cmfb_pm``
     - 48.89
     - ``ss_125_1.14``
     - ngspice
     - 0.39
   * - ``supply_current``
     - 139.6
     - ``ff_125_1.26``
     - ngspice
     - 1.39
   * - ``offset``
     - 4.886
     - ``ff_-40_1.26``
     - model
     - 0.74
   * - ``cm_spread``
     - 14.2
     - ``ff_-40_1.26``
     - model
     - 1.16

Fingers changed: input 85 to 103, tail 350 to 351, bottom 23 to 18, top 158 to 127, correction 43 to 40, cmfb_cascode 22 to 21, cmfb_diode 11 to 10, leg_bottom 9 to 10, top_bias 3 to 2.

