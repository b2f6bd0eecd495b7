Design review table
===================

Each finding of the design review of the plan is listed here with the test or run that covers it, or with the part that is still to be built and its open row in signoff/pending. "signoff run" means the whole ``signoff run signoff/ota.toml`` that ``make test`` makes in CI. Severity is high where the block could pass sign-off and fail on the chip, and medium where a check or a run would fail or stop.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 40 22

   * - failing case
     - severity
     - fix, and the test or run that covers it
     - state
   * - 1. The CMFB loop could not be broken by a bench
     - high
     - the block's pins cmfb_out and cmfb_in and the cmloop bench
     - not built; ota:spec:cmfb_pm*
   * - 2. End dummies on shared diffusion did not match their netlist
     - medium
     - each dummy is shorted to the diffusion it shares and dropped from both views; signoff run, lvs of pair_p, pair_n, mirror_n and mirror_p; tests/test_primitives.py, test_dummies_are_shorted_to_the_diffusion_they_share
     - covered
   * - 3. The native device needs its full layer set
     - medium
     - signoff run, lvs of row_nvt, which Magic extracts as sky130_fd_pr__nfet_03v3_nvt; drc of row_nvt inside its own thick-oxide region; tests/test_primitives.py, test_native_row_carries_its_layer_set
     - covered
   * - 4. Linear interpolation along VDS and VSB breaks the 0.1 % ID bound
     - medium
     - ln ID by cubic Hermite interpolation along VGS, VDS and VSB with the stored slopes, the default lookup (doc/lookup.rst). ``make check-lookup`` and tests/test_lookup_accuracy.py compare it with ngspice at the 900 points of tests/cases/lookup_points.csv, and the largest ID error at fcfd2e7 is 0.055 %, with no listed miss. The fault zero_slopes turns it into 887 misses, and ``signoff run --only faults`` at fcfd2e7 counts it as caught
     - covered
   * - 5. Views were written after sign-off and over the committed files
     - medium
     - the views step and [[rebuilt]] of views. The committed netlists in cells/ are already compared with freshly built ones by [[rebuilt]]
     - not built; pamkit:view:symbol, pamkit:view:lef, pamkit:view:verilog_a, pamkit:view:datasheet
   * - 6. An LVT CMFB input pair cannot sense vcm at ss, -40 C and 1.14 V
     - high
     - native CMFB input devices, drawn and signed off as the test cell row_nvt, with tables from VGS = -0.6 V. The sizing model (doc/model.rst) evaluates the native pairs, their tails, the CMFB branch and every bias device on all nine corner tables at 1.14 V with vcm at VDD/2, and rejects a point where any of them loses VDSAT plus 25 mV; tests/test_sizing.py, test_point_just_past_the_saturation_limit_fails, holds the check for the native devices, their tails and the CMFB source. The block's benches are still to be built
     - sizing covered; ota:spec:cmfb_pm*
   * - 7. The table axes cut off regions that the block uses
     - medium
     - VSB runs to 1.0 V, the native VGS axis starts at -0.6 V and VDS starts at 50 mV; tests/test_table.py, test_grids_follow_the_plan. ``make lut`` writes all 27 tables through ``Table.save``, which refuses a NaN or a current that is not positive anywhere on the grid, and tests/test_table.py holds those refusals. The accuracy points cover VSB to 1.0 V and the native device's negative VGS, and a NaN counts as a miss (tests/test_lookup_check.py, test_point_outside_the_grid_is_a_miss)
     - covered
   * - 8. Noise on a sub-grid would reject every design point
     - medium
     - gamma and kf are stored on every table as factors of gm (doc/tables.rst); tests/test_lut_proof.py compares them at one point of each device with a hand calculation from a single-device .noise run. The sizing model applies them at each device's own gm, and noise is in none of its checks; tests/test_sizing.py, test_noise_never_rejects_a_point, makes every noise lookup NaN and finds the same checks
     - covered
   * - 9. The sizing model left out the loads that the loop bench adds
     - high
     - the model's output node carries cload, both cascode drains, the opposite input gate and one native gate; tests/test_sizing.py, test_output_load_holds_the_feedback_and_sense_gates and the hand calculation of the unity-gain frequency. The agreement test against ngspice is still to be built
     - model covered; pamkit:sizing:agreement
   * - 10. A planted open can void a run instead of failing a row
     - medium
     - may_fail on crossing measures and the faults half_tail, open_sense_lvs and open_sense_cmfb
     - not built; pamkit:fault:half_tail, pamkit:fault:open_sense_lvs, pamkit:fault:open_sense_cmfb

Second review
-------------

Three cases came from a second reading of the plan and the specification. The benches they concern are not built yet, so each rule below is written for the bench that will carry it, and the open row of the binding specification row names the case.

.. list-table::
   :header-rows: 1
   :widths: 25 8 45 22

   * - failing case
     - severity
     - fix, and the test or run that covers it
     - state
   * - 11. A single-source cmloop probe leaves out the loading of the correction gates
     - high
     - The toy loop of the case (tests/cases/cmprobe/toy.sp, run by tests/test_cmprobe_toy.py) reads 11.01 MHz and 47.5 deg through one series voltage source, while the true loop crosses at 12.96 MHz with 24.7 deg. Tian's double injection gives the true figures to the printed digits, checked against the closed form A Z2/(Z1 + Z2). The cmloop bench injects a voltage and a current at the break between cmfb_out and cmfb_in in two AC runs and computes pm_deg and ugf_mhz from Tian's combined loop gain, as the toy deck does
     - toy covered; bench not built, ota:spec:cmfb_pm*
   * - 12. No figure checks that the output common mode equals vcm
     - high
     - A loop gain of 4 leaves 80 mV of a 0.4 V imbalance, and cmfb_pm can still pass (judged by reading). The cmloop bench also prints the average of outp and outn minus vcm at the operating point, and withholds pm_deg (listed in may_fail) when that error exceeds 20 mV, so the row fails at that point
     - not built; ota:spec:cmfb_pm*
   * - 13. The offset bench reads a sample with a dead amplifier as a small offset
     - high
     - In unity feedback the output is Vos A/(1 + A), which falls towards zero as A falls (judged by reading). Each offset sample also prints the output common-mode error and the incremental differential gain, and withholds vos_mv (listed in may_fail) when the common-mode error exceeds 20 mV or the gain is under the 50 dB of the dc_gain row
     - not built; ota:spec:offset*

Cases 12 and 13 were judged by reading, because they need the block. They are to be run on the block at one corner when its benches exist.

Third review
------------

Four cases came from runs of a reference design outside the project. None of them has been run here, because the block and its supply bench are not built.

.. list-table::
   :header-rows: 1
   :widths: 25 8 45 22

   * - failing case
     - severity
     - fix, and the test or run that covers it
     - state
   * - 14. A bias with a current-free state passes every bench that starts from the operating point
     - high
     - the supply bench ramps the supply from zero without .nodeset or .ic at every corner and withholds idd_ua when the outputs end more than 20 mV from vcm; the bias carries a start-up path where its loop has a current-free state
     - not built; ota:spec:supply_current*
   * - 15. A ramp of all three sources together passes a block that stays dead when the reference comes late
     - high
     - the supply bench ramps vdd first, then ibias and vcm from 20 to 30 us, and reads at 70 us
     - not built; ota:spec:supply_current*
   * - 16. A withheld figure outside may_fail voids the run
     - medium
     - idd_ua, vos_mv and pm_deg are listed in their benches' may_fail, and the fault no_startup removes the start-up path and must fail spec:supply_current
     - not built; pamkit:fault:no_startup
   * - 17. An ideal ibias source drives a dead block's pin to 28 V
     - high
     - the supply bench feeds ibias through a PMOS mirror from an ideal reference
     - not built; ota:spec:supply_current*

Sizing
------

One case came up while the sizing model was built. The model's first form rejected most points on the native devices' VDS.

.. list-table::
   :header-rows: 1
   :widths: 25 8 45 22

   * - failing case
     - severity
     - fix, and the test or run that covers it
     - state
   * - 18. Native CMFB pairs loaded by PMOS diodes that drive the top sources have no headroom at ss, -40 C and 1.14 V
     - high
     - The diode's VSG, about 0.7 V there for pfet_01v8_lvt in moderate inversion, puts the pairs' drains near or below vcm = 0.57 V. The CMFB now folds the vcm-side current into an NMOS diode through a PMOS source and cascode at the top node's voltage, and the diode drives correction devices beside the sinks (doc/model.rst). The model checks the native devices, the CMFB branch and the correction devices at every corner; tests/test_sizing.py, test_point_just_past_the_saturation_limit_fails
     - model covered; the block is not built

Review of the sizing model's CMFB and bias
------------------------------------------

The CMFB and bias of the sizing model (doc/model.rst) were read against the specification and the plan by a reviewer who had no part in them and who read no other project file. The reviewer ran small single-device and mirror decks in ngspice and made the rest of the figures by calculation. No dead state was found: with the bottom replica off, the reference pin rises onto the gates of the sink replica and the legs, and the CMFB recovers from either rail (judged by reading only).

.. list-table::
   :header-rows: 1
   :widths: 25 8 45 22

   * - failing case
     - severity
     - fix, and the test or run that covers it
     - state
   * - 19. The correction window can run out at ss, -40 C and 1.14 V, because the tail and top sources copy plain diodes at VDSAT plus 25 to 50 mV (0.70 to 0.94 of the diode's current in ngspice) and the NMOS legs carry 4 to 12 % more than their reference
     - high
     - The model now computes each mirrored current from its family's gate voltage at its own VDS, the correction current that the folding node needs, and rejects a point where that current or the CMFB source's surplus leaves its range (check "cmfb correction in range"). Still to do: a VSD copy for the PMOS replicas, cascoded legs, and a margin for mismatch of the copied currents
     - model covered; open under pamkit:sizing:forward and ota:spec:cmfb_pm*
   * - 20. The output common mode sits 17 to 45 mV from vcm for L = 0.5 um natives, because their output-side drains sit on vdd and their vcm-side drains on node Y; each 1 uA of current error at Y moves it by 13 to 22 mV
     - medium
     - The model now adds the natives' output conductance times the drain difference to the common-mode error, computed from the mirrors' own currents (check "cmfb common mode"). Still to do: return the output-side drains to a node that matches Y
     - model covered; ota:spec:cmfb_pm*, ota:spec:offset*
   * - 21. The CMFB phase margin falls where the diode current is smallest, since the diode and Y poles scale with it and the loop's crossing does not
     - medium
     - cmfb_pm is still computed with the currents of the sizing; computing it with the mirrors' own currents is still to do
     - open; pamkit:sizing:forward, ota:spec:cmfb_pm*
   * - 22. Mismatch of the natives (about 8.5 mV um, from 6 mV um times 1.37 and a width factor in the kit), the CMFB source and the sense tails gives about 6 mV of common-mode sigma, so some of 30 offset samples can be withheld at 20 mV
     - medium
     - a common-mode mismatch term in the model, and natives and Y-node mirrors sized for 4 sigma; not built
     - open; ota:spec:offset*
   * - 23. A series stack of n fingers needs 3 to 47 mV more gate voltage than one finger of 1/n width (ngspice, L = 2 and 4 um, worst at ff, 125 C), which comes off the cascodes' headroom
     - medium
     - tabulate the stacks as built, or carry the error as margin; not built
     - open; pamkit:sizing:forward
   * - 24. The supply current at 1.26 V is not evaluated; the tail's VSD grows by 0.12 V and its current by 7 to 12 %, so a design near 145 uA can pass 150 uA
     - medium
     - evaluate the supply current at 1.26 V with the mirrors' own currents; not built. The benches run both supplies
     - open; ota:spec:supply_current*
   * - 25. At 0.2 V on each output the natives' common-mode gain falls to 1 to 24 % of its value at rest (1 to 3 % at -40 C), so the CMFB loses hold inside a 0.8 V swing
     - medium
     - degenerate the pairs or lower their gm/ID, and take the CMFB's input range into the swing figure; not built
     - open; pamkit:bench:swing (a stretch row)
