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
     - the block's pins cmfb_out and cmfb_in (cells/ota.spice) and the cmloop bench, whose probe sits between them; at fbb015e the schematic's CMFB loop crosses at 7.5 to 10.1 MHz with 49.1 to 52.2 deg at all 18 points, with 30 to 39 dB of loop gain at 10 Hz (doc/block.rst)
     - covered on the schematic by signoff run, spec cmfb_pm/schematic; layout open, ota:spec:cmfb_pm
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
     - native CMFB input devices, drawn and signed off as the test cell row_nvt, with tables from VGS = -0.6 V. The sizing model (doc/model.rst) evaluates the native pairs, their tails, the CMFB branch and every bias device on all nine corner tables at 1.14 V with vcm at VDD/2, and rejects a point where any of them loses VDSAT plus 25 mV; tests/test_sizing.py, test_point_just_past_the_saturation_limit_fails, holds the check for the native devices, their tails and the CMFB source. On the schematic the cmloop bench met cmfb_pm at all 18 points, 49.1 deg at least (signoff run at 0f47893, doc/block.rst); at ss, -40 C and 1.14 V it read 50.7 deg with the outputs 0.1 mV from vcm, and at every point the outputs sat within 5.5 mV of vcm (signoff sim at fbb015e)
     - covered on the schematic by signoff run, spec cmfb_pm/schematic; layout open, ota:spec:cmfb_pm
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
     - the model's output node carries cload, both cascode drains, the opposite input gate and one native gate; tests/test_sizing.py, test_output_load_holds_the_feedback_and_sense_gates and the hand calculation of the unity-gain frequency. tests/test_model_agreement.py runs the loop bench on the chosen point's schematic at tt and 27 C at 1.14 and 1.26 V and finds the model within 1 dB and 10 % (at 1.14 V: 52.83 against 53.11 dB, 24.03 against 24.09 MHz)
     - covered
   * - 10. A planted open can void a run instead of failing a row
     - medium
     - ugf_mhz and pm_deg are in the may_fail of the loop and cmloop benches, and the fault half_tail (tests/faults/half_tail.patch) must fail spec:ugf; open_sense_lvs and open_sense_cmfb need the layout
     - half_tail: signoff run, faults; open_sense_*: pamkit:fault:open_sense_lvs, pamkit:fault:open_sense_cmfb

Second review
-------------

Three cases came from a second reading of the plan and the specification. The benches that carry their rules are benches/cmloop.sp and benches/offset.sp (doc/block.rst).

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
     - covered: the toy by tests/test_cmprobe_toy.py, the block by the cmloop bench in signoff run
   * - 12. No figure checks that the output common mode equals vcm
     - high
     - A loop gain of 4 leaves 80 mV of a 0.4 V imbalance, and cmfb_pm can still pass (judged by reading). The cmloop bench also prints the average of outp and outn minus vcm at the operating point, and withholds pm_deg (listed in may_fail) when that error exceeds 20 mV, so the row fails at that point. Run on the block at tt with the half_tail patch applied (``signoff sim signoff/ota.toml cmloop --schematic --corner tt`` in a copy at 22ca489): the outputs sat 87 to 106 mV below vcm, and no run of the six printed pm_deg
     - covered by the cmloop bench in signoff run
   * - 13. The offset bench reads a sample with a dead amplifier as a small offset
     - high
     - In unity feedback the output is Vos A/(1 + A), which falls towards zero as A falls (judged by reading). Each offset sample also prints the output common-mode error and the incremental differential gain, and withholds vos_mv (listed in may_fail) when the common-mode error exceeds 20 mV or the gain is under the 50 dB of the dc_gain row. Run on the block at tt with the half_tail patch applied (30 samples at each of -40, 27 and 125 C, in the same copy): the samples sat 71 to 456 mV below vcm with 15 to 51 dB of gain, none printed vos_mv, and the row read as not measured
     - covered by the offset bench in signoff run

Cases 12 and 13 were first judged by reading, and then run on the block at tt with the half_tail patch in a copy.

Third review
------------

Four cases came from runs of a reference design outside the project. The supply bench that answers them was run on the block's schematic at fbb015e and 0f47893; the block's layout is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 25 8 45 22

   * - failing case
     - severity
     - fix, and the test or run that covers it
     - state
   * - 14. A bias with a current-free state passes every bench that starts from the operating point
     - high
     - the supply bench (benches/supply.sp) ramps the supply from zero without .nodeset or .ic at every corner and withholds idd_ua when the outputs end more than 20 mV from vcm. The block's bias has no current-free state once ibias flows (doc/block.rst, section Circuit), so it carries no start-up path; at fbb015e the schematic started at all 18 points, 125.1 to 136.4 uA with the outputs within 5.7 mV of vcm, and at 0f47893, with the bench's checks of cases 39 and 42, at 125.2 to 138.4 uA
     - covered on the schematic by signoff run, spec supply_current/schematic; layout open, ota:spec:supply_current
   * - 15. A ramp of all three sources together passes a block that stays dead when the reference comes late
     - high
     - the supply bench ramps vdd first, then ibias and vcm from 20 to 30 us, and reads at 70 us
     - covered on the schematic by signoff run, spec supply_current/schematic
   * - 16. A withheld figure outside may_fail voids the run
     - medium
     - idd_ua, vos_mv and pm_deg are listed in their benches' may_fail (signoff/ota.toml). The block has no start-up path, so the fault no_startup has nothing to remove and is not planted (case 52)
     - may_fail covered
   * - 17. An ideal ibias source drives a dead block's pin to 28 V
     - high
     - the supply bench feeds ibias through a PMOS mirror (pfet_01v8, L = 2 um, W = 4 um, 1:1) from an ideal reference into the mirror's diode
     - covered on the schematic by signoff run, spec supply_current/schematic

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
     - model covered; on the schematic, signoff run, spec cmfb_pm/schematic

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
     - Every device of the model now carries the current that its mirror copies at its own VDS, at every corner and at 1.14 and 1.26 V, and a point is rejected where the correction current or the CMFB source's surplus leaves its range (check "cmfb correction in range"). The sizing centres each design at tt, 27 C and 1.2 V, and the correction devices carry 0.25 of each sink's current. tests/test_sizing_copies.py compares the copied sink and tail currents with ngspice at one point (within 0.2 %). The drift of the tail's copy over the corners is case 26. A margin for mismatch of the copied currents is still to do
     - model covered; open under pamkit:sizing:forward and ota:spec:cmfb_pm
   * - 20. The output common mode sits 17 to 45 mV from vcm for L = 0.5 um natives, because their output-side drains sit on vdd and their vcm-side drains on node Y; each 1 uA of current error at Y moves it by 13 to 22 mV
     - medium
     - The model now adds the natives' output conductance times the drain difference to the common-mode error, computed from the mirrors' own currents (check "cmfb common mode"). Still to do: return the output-side drains to a node that matches Y
     - model covered; ota:spec:cmfb_pm, ota:spec:offset
   * - 21. The CMFB phase margin falls where the diode current is smallest, since the diode and Y poles scale with it and the loop's crossing does not
     - medium
     - cmfb_pm and every other figure now use the settled copied currents (doc/model.rst, section "Currents"); tests/test_sizing.py, test_settled_currents_are_a_fixed_point_of_the_copies. In ``make size`` at 77bb8fb the worst cmfb_pm of each of the 3 points of the limit set is at ss, -40 C and 1.14 V, where the diode current is smallest
     - model covered; ota:spec:cmfb_pm
   * - 22. Mismatch of the natives (about 8.5 mV um, from 6 mV um times 1.37 and a width factor in the kit), the CMFB source and the sense tails gives about 6 mV of common-mode sigma, so some of 30 offset samples can be withheld at 20 mV
     - medium
     - the model's common-mode sigma and the check on the error plus three sigma (case 30); the natives are sized for 2.5 mV of threshold sigma each. In ``make size`` at 77bb8fb each of the 3 points at the limits is short of the 5 mV common-mode margin
     - model covered; ota:spec:offset, pamkit:sizing:forward
   * - 23. A series stack of n fingers needs 3 to 47 mV more gate voltage than one finger of 1/n width (ngspice, L = 2 and 4 um, worst at ff, 125 C), which comes off the cascodes' headroom
     - medium
     - tabulate the stacks as built, or carry the error as margin; not built
     - open; pamkit:sizing:forward
   * - 24. The supply current at 1.26 V is not evaluated; the tail's VSD grows by 0.12 V and its current by 7 to 12 %, so a design near 145 uA can pass 150 uA
     - medium
     - every corner is now evaluated at 1.14 and 1.26 V with the copied currents. In ``make size`` at 77bb8fb the worst supply current of each of the 3 points of the limit set is at ff, 125 C and 1.26 V. The benches run both supplies
     - model covered; ota:spec:supply_current
   * - 25. At 0.2 V on each output the natives' common-mode gain falls to 1 to 24 % of its value at rest (1 to 3 % at -40 C), so the CMFB loses hold inside a 0.8 V swing
     - medium
     - degenerate the pairs or lower their gm/ID, and take the CMFB's input range into the swing figure; not built
     - open; pamkit:bench:swing (a stretch row)

Sizing model, second form
-------------------------

Four cases came up while the model was moved to the copied currents. The figures of cases 26 and 29 come from study runs of the model on four draws of 10^5 points each, with replicas, lengths or design-space values changed in a copy of the model, and the scripts of those runs were not kept. The figures of cases 27 and 28 come from runs of the committed model.

.. list-table::
   :header-rows: 1
   :widths: 25 8 45 22

   * - failing case
     - severity
     - fix, and the test or run that covers it
     - state
   * - 26. The tail and top sources copy plain PMOS diodes at VSD = VSG, so in the study the median correction current moves over the corners from 0.66 (ss, -40 C) to 1.4 (ff, 125 C) of its value at tt, and the supply current at ff, 125 C and 1.26 V is 4 to 9 % (5th to 95th percentile) above its value at tt and 1.2 V
     - medium
     - Three replicas that copy at their members' VSD were tried and backed out. An input-pair replica on inp and inn under the tail replica has no room at 1.14 V, because its VSD is VSG of the input plus VSG of the tail less 0.94 V, and 84 % of the points failed its saturation at tt, 27 C. A top-cascode replica on VB4 under the source replica, with NMOS legs cascoded on VB3, cut the points kept by every corner from about 5000 to 800 a draw, since the replicas lose saturation at 125 C. With the tail's copy made exact in the study the correction current stays within 0.8 to 1.2 of its tt value, but the common-mode error at ff, 125 C moves from -1 to -14 mV (median), so the tail alone is not the fix
     - open; pamkit:sizing:forward, ota:spec:supply_current
   * - 27. The first guesses of the node voltages could leave the tables (VB4 within 0.45 V of vdd gave the top cascode a negative VSB), and the NaN failed the first saturation check in the list: 13615 of 42911 points kept by the design corner were rejected as "source saturation" at tt, 27 C in a draw of 5 x 10^4
     - high
     - every node and every lookup is held inside the tables' VDS range while the nodes settle, so a device with no room fails its own saturation check; tests/test_sizing.py, test_node_without_room_fails_its_saturation_check
     - covered
   * - 28. A tail or top source within about 30 mV of its knee copies a current that swings with its own drain voltage, and undamped passes of the copies alternate (8.6 % left after three passes at one point of the test draw)
     - medium
     - four passes, each moving the currents 0.6 of the way, and the check "mirror copies settle", which rejects a point that one more pass would move by more than 1 %; tests/test_sizing.py, test_copies_that_have_not_settled_fail and test_settled_currents_are_a_fixed_point_of_the_copies
     - covered
   * - 29. With the correction devices and the CMFB diode at the sinks' length (1 to 4 um), their gate capacitance puts the diode node's pole near the CMFB crossing, and the median cmfb_pm of the kept points is 20 deg
     - high
     - the CMFB's NMOS length is drawn from 0.5, 0.75 and 1 um (median cmfb_pm 45 deg in the study). A shorter correction device adds conductance at the folding node and mismatch, which the model counts in the DC gain and the offset
     - covered by ``make size``; ota:spec:cmfb_pm

Review of the copied-current model
----------------------------------

The model of doc/model.rst at 5a48646, with the design space and the specification, was read against the plan by a reviewer who had no part in it and who read no other project file. The reviewer ran ngspice decks of a hand-built point (about 27 uA an input device, VB3 and VB4 from ideal sources) and the kit's mismatch corner. Those runs used the kit's libs.tech/ngspice library, while the model, the tables and signoff use libs.tech/combined, so cases 31 and 32 were run again here with the combined library.

.. list-table::
   :header-rows: 1
   :widths: 25 8 45 22

   * - failing case
     - severity
     - fix, and the test or run that covers it
     - state
   * - 30. The common-mode check had no mismatch term. Over 60 samples of the reviewer's point the output common mode spread by 36 mV (one sigma), and 29 of 60 samples were past 20 mV, so the offset bench would withhold vos_mv. The one-finger tail replica and leg_tail dominate, with the CMFB cascode and diode next
     - high
     - The model now computes the common-mode sigma from the threshold mismatch of the natives, the sense tails, the CMFB source, cascode and diode, the correction devices, the tail, sink and top-source mirrors and their replicas and legs, and the check "cmfb common mode" and the row cm_error take the error plus three sigma (``cm_spread``). The legs into the tail and source replicas carry 2 times the reference (family_leg_ratio), which gives the replicas four times the area, and each native device has at least the area of 2.5 mV of threshold sigma (sense_sigma), because the natives were the largest term. tests/test_sizing.py, test_point_just_past_the_common_mode_limit_fails, and test_common_mode_moves_as_the_sigma_assumes, which moves one copied current at a time, lets the model settle and finds the common mode moved by the sigma's weight within 10 %, sign included (that check first found the weights 1.4 times too small, because a change of the diode's current also moves node Y and with it the CMFB source). On the schematic of the chosen point (designs/ota.toml), the offset bench's 30 mismatch samples at each of the nine corners and temperatures spread the output common mode by 3.95 to 4.33 mV (one sigma), against the model's 4.18 mV, and no sample sat over 16.9 mV from vcm (signoff run at fbb015e, doc/block.rst). In the study, a CMFB diode of 1/8 of the correction devices (correction_mirror 8) halves the error that the correction current carries into the common mode and lets four times as many points pass the check, but the median cmfb_pm falls to 10 deg, because the diode node's pole falls with the ratio. A CMFB error amplifier with gain ahead of its mirrors, and its own compensation, is the next form to model
     - model covered; ota:spec:offset, pamkit:sizing:forward
   * - 31. The PMOS matching constant was said to be 13.89 mV um, the value of the 2 um-wide bins, against the model's 10.89
     - none here
     - The binned constants belong to libs.tech/ngspice. In libs.tech/combined the only mismatch term of pfet_01v8_lvt is delvto with 10.89 mV um over sqrt(l w mult), and its deltox term is commented out. 300 fingers of 2 um in the combined library's tt_mm corner give 10.4 mV um at L = 0.5 um and 9.3 mV um at L = 2 um, gate-referred (decks in /tmp, not kept). No change
     - closed
   * - 32. The native device was said to have no model for 2 um fingers or for L = 0.7 and 0.9 um
     - none here
     - That holds for the bins of libs.tech/ngspice. libs.tech/combined has one continuous model, the tables were built with it at every native length, and a W = 2 um, L = 0.9 um device runs in it. The native's matching constant at a 2 um finger, 9.07 mV um from its width-dependent delvto, is now read by pamkit/sizing/mismatch.py (tests/test_sizing.py, test_mismatch_constants_are_read_from_the_kit). No other change
     - closed
   * - 33. Four damped passes leave up to about 2.6 % of a mirror's starting error, which moves the common mode by up to 4 mV, and the settle check left out the CMFB diode
     - medium
     - seven passes and a settle check of 0.3 % that includes the CMFB diode (tests/test_sizing.py, test_copies_that_have_not_settled_fail)
     - covered

Forward exploration against the margins
---------------------------------------

The figures of case 34 come from the run of ``make size`` at 83ca944 (doc/sizing.rst) and from study runs of the model on the full draw of 10^6 points with one change each in a copy, whose scripts were not kept.

.. list-table::
   :header-rows: 1
   :widths: 25 8 45 22

   * - failing case
     - severity
     - fix, and the test or run that covers it
     - state
   * - 34. No point meets every row with the margins of the design space. In the run at 77bb8fb no kept point met every margin but any one row, so no change to one row (the common-mode spread included) fills the set; ugf was the row met by fewest points (18 of 617 with its margin)
     - high
     - The input, sink, tail and top-source lengths were narrowed to those of the points that met the ugf row, which gives 21 points at the limits against 3 (run at 83ca944). The report now counts the points that meet every row with a part of each margin: 1 point with 0.3 of each, none with 0.5; tests/test_sizing.py, test_part_of_the_margins_just_past_a_row. Two studies were backed out: the correction devices and the CMFB diode at the density that gives them the sinks' VDSAT, in place of the sinks' density, kept 442 points against 617 and the same 3 at the limits, because both sit in weak inversion and the correction gates still put the diode node's pole at 13 to 18 MHz; and the tail and source legs at the reference current (family_leg_ratio 1) gave 2 points at the limits against 21 in the narrowed space. The margins stay. The points at the limits go to the schematic and its benches, which measure how far the model's figures are from ngspice's
     - open; pamkit:sizing:forward

Schematic and benches
---------------------

Cases 35 to 37 came up while the schematic of the chosen point (designs/ota.toml) and its benches were built. Cases 38 to 42 came from a reading of the benches, the block page and the specification by a reviewer who had no part in them, with ngspice runs of copies of the decks (faults planted in the copies) at up to three corners and six mismatch samples at tt. The figures come from tests/test_benches.py, from those runs and from the signoff runs on the schematic named in doc/block.rst.

.. list-table::
   :header-rows: 1
   :widths: 25 8 45 22

   * - failing case
     - severity
     - fix, and the test or run that covers it
     - state
   * - 35. The differential probe's quantities taken on one side only read 45.7 or 60.0 dB of loop gain at 10 Hz when 3 mV sits in series with one input (by its sign), against 53.6 dB with none, because a block whose halves sit apart mixes the common-mode loop into one side; an offset sample could be withheld for a gain it has
     - high
     - the loop and offset benches take each of Tian's quantities as the differential half of the two sides, which reads 53.6 dB in all three cases; tests/test_benches.py, test_offset_bench_reads_a_known_offset, which also reads +3.0 and -3.0 mV for 3 mV on either input
     - covered
   * - 36. The model's CMFB phase margin is 3 deg above the schematic's at the worst point (52.1 against 49.1 deg at ss, 125 C, 1.14 V); the other rows are within 1.3 deg, 0.1 dB, 0.3 % and 3.4 uA
     - medium
     - none in the model yet; the 10 deg margin of cmfb_pm in designs/ota-space.toml covers it. The agreement test of the refinement compares gain and unity-gain frequency only
     - open; pamkit:sizing:agreement
   * - 37. The pair primitive draws a pair only when each device has a multiple of 4 fingers, so the chosen point's input pair (85 fingers), sinks (30), correction devices (43) and natives (9) are netlisted as two rows each, and their common centroid is not drawn
     - medium
     - the netlist keeps the sizing's fingers, so every bench runs the sized devices, and mismatch enters through the kit's model; the common-centroid drawing of these pairs comes with the block's layout
     - mended; the core draws every matched set as a common-centroid pair and refuses one that is not (case 66); make check-centroid on ota_core and ota
   * - 38. No bench checked the sense of the loop: with the inputs swapped the unity feedback is positive and the block latches, but its balanced operating point still solves, and the reviewer's loop bench read 53.6 dB, 24.3 MHz and 263 deg at tt, the offset bench a gain of 53.6 dB and an offset near zero
     - high
     - the loop and cmloop benches withhold pm_deg when the loop gain's phase at 10 Hz is 90 deg or more from 0, and the offset bench withholds vos_mv when the loop gain at 10 Hz has a negative real part; tests/test_benches.py, test_positive_feedback_withholds_the_figure
     - covered
   * - 39. The supply bench judged start-up by the output common mode at one instant: the latched block of case 38, clipped at the rails, ended 19.6 to 20.0 mV from vcm at -40 C and passed the supply row there
     - high
     - idd_ua is withheld when the largest common-mode or differential output error from 60 to 70 us is over 20 mV; tests/test_benches.py, test_latched_block_at_the_rails_withholds_the_supply_current (ss, -40 C, 1.14 V)
     - covered
   * - 40. The cmloop bench's nodeset can hold a CMFB of the wrong sense at its unstable balance: with the natives' drains exchanged it read 234 deg at tt and 232 deg at ss, 125 C, and without the nodeset the outputs sat 519 mV below vcm
     - medium
     - the phase check of case 38 in the cmloop bench; tests/test_benches.py, test_cmfb_of_the_wrong_sense_withholds_its_phase_margin. For the block as drawn, four different nodesets gave the same operating point at five corners in the runs of the review, and the supply bench, which has none, starts it at every corner
     - covered
   * - 41. Every figure holds only at the benches' input common mode (0.37 V below vcm): with the inputs at vcm the loop bench read 48.2 dB and 15.6 MHz at ss, -40 C and 1.14 V
     - medium
     - the input common mode is stated with the benches (doc/block.rst, section Benches) and in the sizing report, and the datasheet must state it as a condition of use
     - open; pamkit:view:datasheet
   * - 42. The supply bench's mirror (pfet_01v8, L = 2 um, W = 4 um) delivered 2.463 uA at ss, -40 C, with the diode's gate pulled below ground by the ideal reference
     - low
     - the mirror is pfet_01v8_lvt at L = 4 um and W = 8 um, and the bench prints the copy's current (ibias_ua): 2.467 uA at ss, -40 C, 1.14 V and 2.526 uA at ff, 125 C, 1.26 V, the rest of the error coming from the copy's drain voltage
     - covered; 1 to 1.3 % error left

Corner crossings
----------------

The loop, cmloop and supply benches were run outside CI, on the schematic of designs/ota.toml at 6162332 (the case below), and again on the block of 53f0b97 by benches/crossings.py (``make crossings``), at the skewed process corners sf and fs at -40, 27 and 125 C and at 1.14 and 1.26 V (36 runs of ngspice each on decks of pamkit/benchdeck.py; the script of the first run was not kept). The specification's corners are tt, ss and ff, so signoff judges none of these points. The crossing of passives against transistors waits for the extracted layout, since the schematic has no passive element.

.. list-table::
   :header-rows: 1
   :widths: 25 8 45 22

   * - failing case
     - severity
     - fix, and the test or run that covers it
     - state
   * - 43. At fs, 125 C and 1.14 V the loop bench reads 49.92 dB, under the 50 dB of the dc_gain row; the other 11 points read 50.8 to 54.1 dB. Every other row holds at all 12 points: ugf 20.84 MHz at least (fs, 125 C, 1.14 V), pm 81.9 deg, cmfb_pm 47.7 deg (sf, 125 C, 1.14 V), supply current 143.0 uA at most (fs, 125 C, 1.26 V), and the outputs within 10.3 mV of vcm without mismatch (fs, -40 C, 1.26 V)
     - medium
     - not mended yet: the gain at the hot corners is set by the sinks and top sources, which keep only 49 to 63 mV above VDSAT while the cascodes keep 250 to 270 mV (model at ff, 125 C, 1.14 V); the refinement's VB3 and VB4 knobs move that headroom (doc/refine.rst)
     - the block of 53f0b97 holds every binding row at the same 12 crossings (benches/crossings.py: dc_gain 55.16 dB at fs, 125 C, 1.14 V); the crossing of passives waits for the layout, pamkit:study:crossings

Refinement in ngspice
---------------------

.. list-table::
   :header-rows: 1
   :widths: 25 8 45 22

   * - failing case
     - severity
     - fix, and the test or run that covers it
     - state
   * - 44. No trial of the refinement meets every row with its margin. In the run at 6162332 (the 2 best points of the set at the limits, 32 trials each, seven knobs) the nearest trial met dc_gain (53.15 dB) and ugf (21.25 MHz) with their margins and missed cmfb_pm (54.4 deg), the supply current (143.2 uA) and the model's offset (4.91 mV); with the legs knob added, 40 trials of the first point at 1e5ba28 came no nearer (least part 0.39), nor did 96 trials of it at 46f06be (least part 0.45, written outside the tree and not kept). Pruned trials first reported nothing, so the sampler could not tell a near miss from a far one
     - medium
     - pruned trials now report their least part of the margins; the first trial of each point is the point itself; tests/test_refine.py covers the knobs and the order of the points. A longer budget, a start from the nearest trial, and knobs for the lengths of the cascodes and current sources (with their bias diodes) are still to try
     - open; pamkit:sizing:optimiser

Guard rings
-----------

.. list-table::
   :header-rows: 1
   :widths: 25 8 45 22

   * - failing case
     - severity
     - fix, and the test or run that covers it
     - state
   * - 45. signoff's drc and lvs pass a guarded cell whose ring is deleted, because the row's own tap rails still tap the body: with tests/faults/no_guard_ring.patch applied to a copy, guard_nmos, guard_pmos and guard_dnw were clean in drc and matched in lvs (signoff run --only drc,lvs on the copy at 8630597)
     - medium
     - the project's guard-ring rule (``make check-ring``) requires every gate inside a closed ring of its tap type, and the isolated p-well inside an n-well ring over the deep n-well's edge; the fault no_guard_ring must give its fail line; tests/test_ring.py holds the gap, the wrong tap type, the gate past the hole and the deep n-well cases
     - covered by signoff run, faults (no_guard_ring)

Fourth and fifth reviews
------------------------

The cases of the design review of the architecture, sections Fourth review and Fifth review. The engine changes named here are built and tested, and none has yet been run to a new design point, so the schematic of designs/ota.toml is still the point chosen at 12be0f5.

.. list-table::
   :header-rows: 1
   :widths: 25 8 45 22

   * - failing case
     - severity
     - fix, and the test or run that covers it
     - state
   * - 18. The 20 mV common-mode threshold withholds figures from working blocks under mismatch
     - high
     - the offset bench reads each sample's CMFB loop gain at 10 Hz by a one-frequency Tian probe between cmfb_out and cmfb_in and withholds vos_mv under 20 dB or at the wrong sense, while cm_error_mv withholds nothing (benches/offset.sp at 5d3e79d); tests/test_benches.py plants a load that gives 18.9 and 21.0 dB (withheld, reported) and a common mode 29.5 mV off with 36.8 dB (reported). The model bounds the nominal common-mode error by 20 mV less its margin and the CMFB loop gain by 20 dB plus 6 dB, and cm_spread bounds nothing (2092382); tests/test_sizing.py holds a point just past each
     - built; the point is not yet resized under it, pamkit:sizing:forward
   * - 19. A fixed current split leaves no point with the margins
     - high
     - each cascode branch carries a drawn fraction of an input device's current from 0.25 to 1 (ad5a711), every narrowed length list carries its reason (b371443), and a kept point must pass the layout generators' own refusals (94476ac); tests/test_sizing.py and tests/test_refine.py hold the fraction, the branch knob and a point just past a layout limit. The input common mode is drawn from 0 to 0.6 V at 1.14 V, and a point whose tail it leaves short of VDSAT plus 50 mV at the design corner fails ``design: tail headroom``; tests/test_sizing.py holds a point 2 mV either side of that edge and a missing or garbled range. The choice and the refinement write the point's value into designs/ota.toml, ``pamkit netlist`` writes the fixture's shift from it into cells/ota_bench.spice, and every bench includes that file in place of a typed shift; tests/test_block.py holds the file against the design and a missing or garbled value. The present point keeps the 0.20 V it was sized at, added to designs/ota.toml by hand
     - built; the point is not chosen again under it yet, pamkit:sizing:forward
   * - 20. The CMFB's sense pairs limit the swing
     - medium
     - the model gives the CMFB's linear range (the excursion at which a native pair steers 0.9 of its tail) and the swing it allows, four times that range where it is less than the headroom swing; tests/test_sizing_stretch.py holds the range against an ngspice DC sweep of one native pair (94.31 mV both) and the noise, slew and settling against ngspice within 11 %. On the kept points of a 3000-point draw at tt, 27 C the CMFB range sets the swing at 98.8 % of them, with a median of 0.40 V against the 0.8 V of the swing row, and 0.42 V at the chosen point. The swing bench is not built
     - open; pamkit:bench:swing
   * - 21. Thirty mismatch samples give a noisy 3 sigma
     - medium
     - the model's offset keeps a quarter of the limit as margin; the 300-sample run outside CI is not made yet
     - open; pamkit:sizing:forward
   * - 22. Five per cent of UGF is less than the wiring adds
     - high
     - the UGF margin of designs/ota-space.toml is 10 % (b371443); the wiring table fed back from the extraction waits for the block's layout
     - open; the extracted block misses the row, ota:spec:ugf
   * - 23. A common-mode bound of 100 mV passes a CMFB with no gain
     - high
     - 20 mV at rest without mismatch (loop, cmloop and supply benches, unchanged), and with mismatch the CMFB loop gain of case 18; the planted open sense gate needs the layout
     - open; pamkit:fault:open_sense_lvs, pamkit:fault:open_sense_cmfb
   * - 24. The 10 % UGF margin may leave no point to lay out
     - medium
     - the point with the greatest least part of its margins is laid out where no point has the margins
     - open; pamkit:sizing:forward
   * - 25. Odd finger counts cannot share a centroid
     - high
     - every device of a matched set has a multiple of four fingers in the sizing, the centring and the refinement (94476ac); tests/test_sizing.py, test_matched_sets_have_a_multiple_of_four_fingers, and tests/test_refine.py. designs/ota.toml still holds the point of 12be0f5 with 85 input and 43 correction fingers
     - open until the point is chosen again; pamkit:sizing:forward
   * - 26. The wiring fed back into the model can alternate
     - medium
     - a wiring table that scales with the point's size, at most three rounds
     - not built; ota:spec:ugf and ota:spec:pm wait for it
   * - 27. CI time on the extracted block
     - medium
     - the offset bench's CMFB probe adds two AC runs of one frequency and makes a run about 1.26 times longer (standalone deck at tt, 27 C, 1.2 V, 10 runs each way); ``.ci/run`` on a clean clone pinned to 2 cores took 1803 s at 2f1c475, before that change; the extracted benches are not timed yet
     - open; pamkit:block:layout
   * - 46. The model held the natives' common source at vcm or below, while at L = 0.5 um their VGS is negative (down to -0.25 V): at all 358 kept points of a 3000-point draw at tt, 27 C with that length, the source sat on the bound, so cm_error and its output-conductance lift used a held node voltage (found while the CMFB's linear range was built, which solves the source again)
     - medium
     - the natives' source may now rise above vcm up to their own drain; tests/test_sizing.py, test_native_source_follows_a_negative_vgs_above_vcm, finds the source within 15 mV of vcm less the native's VGS at every kept point of the small draw and above vcm wherever that VGS is negative. The fixed draw of tests/cases/kept_points.json was written again, since the sizing of such points moved (24 of its 600 points are kept, against 28)
     - covered by pytest; the exploration at 7d08f2f was run with it (doc/sizing.rst)
   * - 47. The exploration is far slower than the plan's target: at every corner it took 2613 times the ID-and-gm lookups of as many points (``pamkit size --bench --points 100000`` on the tree of ac040b5), against at most 100
     - medium
     - the four pairs of corner and supply that reject the most are evaluated first, the diode search skips stacks that cannot gain 2 mV, and batches hold 10\ :sup:`5` points (7d08f2f); the first two left the kept points of tests/cases/kept_points.json and their figures within a relative 5e-10, and a point's sizing does not depend on its batch; ``make bench`` at 7d08f2f gives 961 over all 10\ :sup:`6` points (doc/lookup.rst, section Time in the sizing). Not mended further: the sizing alone takes 785 times the lookups, and fewer settling or centring passes move the figures past the kept-points test
     - open; pamkit:sizing:forward names the ratio
   * - 48. The planted fault off_centroid no longer applied once the pair's rows were drawn by pair_rows (94476ac), so signoff's fault run ended in an error and ``.ci/run`` failed on a clean clone at 68d2f0c
     - high
     - the patch swaps the first two units of the first row in pair_rows (242e986); planted in a copy it makes pair_p and pair_n fail the centroid check (2145 and 1290 nm apart) while the mirrors and the capacitor array pass
     - mended; signoff's fault run in ``.ci/run``
   * - 49. The model's CMFB loop is optimistic. For point 1 of the exploration at 7d08f2f the model's worst cmfb_pm is 58.5 deg and the schematic's 53.8 deg; for point 8, 59.6 against 46.2 deg (both from ``signoff run --only spec`` on the schematic). The model's CMFB loop gain at 10 Hz for point 1 is 46.1 dB at its worst, while the cmloop bench read a low-frequency loop gain of 25.4 dB at ss, -40 C and 1.14 V (refinement at beb25a7, trial 0)
     - high
     - not mended: the cause is not found yet. The refinement checks cmfb_pm in ngspice at each weak corner at both supplies (69f9363), which found the trials with the margin, but it takes the CMFB loop gain from the model (case 51)
     - open; pamkit:sizing:forward
   * - 50. Refined point 3 (``make refine`` at beb25a7) met every benched row with its margin at all 18 points (cmfb_pm 55.03 deg, supply current 133.1 uA), but its tail has 1426 fingers at 3 um and the block 2632 devices, against 1672 for point 1; its offset runs took about 40 s each, so the offset row alone would take over an hour of CI on 2 cores. Its offset run was stopped after 211 of 270 runs
     - medium
     - not taken as the block. The choice was made to rank the points with the margins by the model area (7df71f2), which took point 8 and then point 7 into the refinement (cases 49 and 51); the ranking by the least part came back when neither made a block
     - closed; the doc/refine.rst of 7df71f2 holds the refinement at beb25a7, and that of 8f6adab the one at b219df1
   * - 51. Refined point 7 (``make refine`` at b219df1) met every benched row with its margin at all 18 points (ugf 22.07 MHz, cmfb_pm 56.5 deg, supply current 129.0 uA), but at ss, -40 C all 30 offset samples withheld vos_mv, because the CMFB loop gain at 10 Hz was 18.7 dB in sample 1, under the 20 dB of the working-state rule; the model gave 44.8 dB at its worst
     - high
     - not taken as the block. The refinement runs the offset bench in no trial, so its working-state rule is judged only by the model, whose CMFB loop gain is too high (case 49); running the offset bench's CMFB probe without mismatch in each trial is the next step
     - open; pamkit:sizing:optimiser
   * - 52. The planted fault no_startup has nothing to remove: the bias is driven by ibias alone and, with ibias flowing, has no state without current (Block, section Circuit)
     - low
     - the row pamkit:fault:no_startup is dropped. Start-up is covered by the supply bench, which ramps vdd and then ibias and vcm without .nodeset or .ic and withholds idd_ua unless the outputs end within 20 mV of vcm: it read idd_ua at all 18 points on the block's schematic (``signoff run --only spec`` on the netlists of beb25a7) and does so in every CI run. A bias with a loop of its own would get a start-up path and the fault
     - closed; signoff's spec row supply_current/schematic in ``.ci/run``
   * - 53. The model's slew rate took the slower output's rate for both, 2 min(I_tail / 2, I_source) / c_out; at the block of 53f0b97, whose top sources carry about a fifth of the tail, it gave 6.28 V/us against 25.7 V/us in the transient of tests/test_sizing_stretch.py (tt, 27 C, 1.14 V), and that test failed in the ``.ci/run`` at 581f7da
     - medium
     - the differential rate is now the sum of the falling output's half tail and the rising output's lesser of half the tail and the top source's current, 15.4 V/us there. The rest of the gap lies in the test: a step through the feedback sources reaches the outputs in part at once through the input gates (case 56), and the test's window from a quarter to half of the step starts inside that jump. The settle bench's steepest slope from 1 ns after the step reads 16.9 V/us at tt, 27 C, 1.2 V against the formula's 15.6 V/us. The old transient test stays as a listed miss (pytest xfail, not strict)
     - tests/test_stretch_benches.py holds the formula and the model's settling time against the settle bench
   * - 54. A loop without a unity crossing voided the loop and cmloop runs: with the half_tail fault planted, the loop at ff, 125 C had no crossing, ``let ugf_mhz = ugf/1e6`` failed, and a run of signoff outside CI reported the fault as an error, not a catch
     - high
     - both benches set ugf to -1 before the measure and print ugf_mhz and pm_deg only when the crossing exists (36e4eff), so the row fails on a missing figure that may_fail lists
     - signoff's fault run of half_tail in ``.ci/run``
   * - 55. The swing row misses on the schematic at every corner: 0.592, 0.585 and 0.647 V peak to peak at tt, ss and ff against 0.8 V. The CMFB's sense pairs steer and the output common mode rises by 25 to 102 mV at the ends of the range. The model's swing, four times the CMFB's linear range at 90 % steering, reads 0.377, 0.477 and 0.313 V, 18 to 52 % below the bench
     - medium (a stretch row)
     - not mended; the sense pairs' linear range sets the figure (the plan's fourth review, case 20). The model's swing is a listed miss against the bench
     - open; pamkit:bench:swing, and tests/test_stretch_benches.py (xfail, not strict)
   * - 56. A step through the feedback sources divides between the input gates and the loads: at tt, 27 C, 1.2 V the differential output jumps from -0.200 to -0.057 V within the 0.1 ns edge, so a slew rate read between fractions of the step reads high
     - low
     - the settle bench reads the slew rate as the steepest slope from 1 ns after the step; the settling time is judged from the final value and is not affected
     - tests/test_stretch_benches.py, the slew rate against the currents over c_out
   * - 57. ngspice 45 refuses a noise analysis under KLU (Noise simulation is not (yet) supported with 'option KLU'), and KLU cuts a bench run by 23 to 41 % against SPARSE with the same figures to five digits (loop, cmloop and supply at ss, 125 C, 1.14 V; offset at tt, 27 C, 1.2 V)
     - low
     - signoff/ota.toml sets KLU for every bench, and so does pamkit/benchdeck.py for the standalone decks; the noise bench sets SPARSE itself
     - the noise bench in ``.ci/run``
   * - 58. A DC sweep of the differential output converges slowly: at tt, 27 C about 290 Newton iterations for each 20 mV step and 29 for each 1 mV step, so every point needs gmin stepping under the default itl2, and at the default reltol the incremental gain from the sweep jumps by up to a factor of 5 at single points
     - low
     - the swing bench sweeps at reltol 1e-6 and itl2 2000 to 0.5 V each side only; one sweep takes about 40 to 60 s. The cause in the models was not searched for
     - tests/test_stretch_benches.py, each end of the range against an operating point and an injection
   * - 59. The centroid check found no devices in the core ("0 matched device found"): klayout's extraction kept the primitives' devices in their own circuits, so the core's top circuit held none, and the check compared every device of a cell with every other, while the core holds four matched sets and five other devices
     - high
     - the check flattens the cell in memory with its subcells' labels cleared, so every net is named by the checked cell's own labels, and it takes the matched sets by the labels of their devices (``--design`` gives the core's pairs); at the core it reads 0.0 nm for every pair
     - ``make check-centroid`` in ``.ci/run``, and the planted fault off_centroid_core
   * - 60. The core's differential nets were routed as different shapes: with the pair's straps in the same order on both sides, foldp met the left strap of one drain and foldn the right strap of the other at another x and another y, and their own routing differed by 68 to 139 % of its area (the symmetry check on the first routed core)
     - medium
     - a pair's two drains and two gates trade places on the right side of the cell, and a pin and its mirror partner take the same metal 4 y; the four net pairs now differ by 0.000 %
     - ``make check-symmetry`` in ``.ci/run``; tests/test_core.py
   * - 61. The tail's last row holds 74 of its 302 fingers against 76 in the others and was drawn from the left edge, which put the device's centroid 1.05 um left of the core's axis
     - low
     - a shorter row is centred under the others; the tail's centroid is now on the axis
     - ``make check-symmetry`` (a shared device must lie on the axis within 5 nm)
   * - 62. The kit states current-density limits only at a junction temperature of 90 C (technology LEF of sky130_fd_sc_hd, DCCURRENTDENSITY AVERAGE) and no derating to 125 C, so the wire rule may be optimistic at 125 C
     - low
     - the rule uses the values as stated; the core's largest net current, 160 uA, is a fifth of what its narrowest wire carries at the stated limit
     - tests/test_wires.py and tests/test_core.py, a wire and a cut just past their limits
   * - 63. The core alone covers 48787 um2 (435.87 by 111.93 um), twice the model's estimate of 22700 um2 for the whole block and over nine times the 5000 um2 of the area row. The input pair's 380 fingers a device fit only two rows, since the pair needs a row count that divides its units and keeps every row within the tap distance, and the tail's 302 fingers of 4 um in four rows are 342 um long
     - medium (a stretch row)
     - not mended; a pair primitive of more row groups, each between its own tap rails, or a tail split into halves would shorten the core, and the area row is judged once the block is drawn
     - printed by signoff run as the area stretch row, missed (case 86)
   * - 64. The differential nets are mirror images in the core's own routing but not inside the common-centroid pairs, whose drain and gate trunks are stacked by rows: in the extraction of the core, foldn couples to inn by 26.3 fF and foldp to inp by 1.79 fF, and ptopp to vbs by 27.6 fF against 14.8 fF for ptopn (found by a review of the first routed core, which summed the extraction's capacitors by net)
     - medium
     - not mended; each net's whole capacitance stays within 2.6 % of its partner's. A pair whose rows alternate their trunk order and are flipped in pairs, so that the trunks next to each other belong to the same net, would balance the couplings
     - listed miss; tests/test_core.py, the whole hierarchy against the symmetry check's tolerance (xfail, not strict)
   * - 65. The core's layers depart from the plan, which puts power on metal 1 and metal 2 rails and signals on metal 2 and metal 3: every net leaves its cell on metal 4 and runs on metal 3 tracks, since the primitives use metal 2 for trunks and metal 3 for straps on both sides
     - medium
     - kept, written down in doc/layout.rst; metal 3 and metal 4 must still keep clear of the capacitor array when the block is drawn
     - kept; doc/layout.rst
   * - 66. Two legal sizings drew a broken core while the generator exited 0: matched fingers that are not a multiple of 4 split a pair into two devices whose drains were routed from the wrong channel and left open, and a third trunk riser of a cell reached past the channel onto another net's track (sink = 46 joined tail and vss)
     - high
     - the core refuses a matched set that is not a common-centroid pair (the sizing gives matched sets multiples of 4), and the channels are placed outside every cell, ring and riser
     - tests/test_core.py
   * - 67. The wire rule takes each net's current from the design file, at the point's design corner, not the largest current at 125 C, and the primitives' own wires inside their cells are not checked
     - low
     - not mended; the core's largest net current, 160 uA, is a fifth of what its narrowest wire carries and under one via's 290 uA
     - tests/test_core.py, a wire and a cut just past their limits
   * - 68. The ring round the input pair and tail was checked by no check in CI: the guard-ring rule required every gate of a cell to lie in a ring, and 356 of the core's 1430 gates lie outside it by design
     - low
     - the rule judges the gates of named subcells against every ring of the cell, and ``make check-ring`` runs it on the core's input pair and tail and on the CMFB's native pairs (1074 and 56 gates); the planted fault no_guard_ring_core draws the core without its ring
     - ``make check-ring`` and signoff's fault run in ``.ci/run``; tests/test_ring.py
   * - 69. Each shared port of the core has a pin in both channels, and the ports read in the subcircuit's order from each edge inwards, not once along the edge
     - low
     - kept and written down in doc/layout.rst
     - tests/test_core.py, the ports' order on each side
   * - 70. A lifted pin's metal 4 could be placed up to 3 um beyond its own cell, into the gap and beside a wider cell of the next band: in the first CMFB, the guard ring's riser came within 285 nm of the native tails' metal 3 strap
     - medium
     - a lifted pin's metal 4 stays within its own band (the ring's own height for the ring), and a riser is never shorter than metal 3's minimum area needs
     - signoff's DRC on ota_cmfb and ota_bias in ``.ci/run``
   * - 71. The bias is drawn as ten bands of single devices on the axis, 122 by 103 um, and each leg has a cell of its own instead of sharing a mirror primitive with the device it copies
     - low
     - not mended; the legs and their copies differ in length or type in several cases, and a shared mirror would change the block's netlist
     - open; listed here
   * - 72. The core's own wiring takes much of the loop's speed. With ota_core replaced by its RC extraction and the CMFB and bias left as schematics, the loop bench at tt, 27 C, 1.2 V reads 20.49 MHz and 57.0 deg against 27.34 MHz and 67.0 deg on the schematic, and each fold node carries about 552 fF of wiring; a run takes 84 s for the loop bench, 83 s for cmloop, 119 s for supply, 33 s for offset, 181 s for noise and 168 s for settle, against 8 to 22 s on the schematic (standalone decks at f1d0ffe, KLU but SPARSE for noise, one thread, outside CI). On the same netlist cmloop reads 60.3 deg, the settle bench 77.5 ns and 12.0 V/us, and the noise bench 11.18 nV/rtHz
     - high
     - not mended: the rows are judged on the extracted netlist once the whole block is drawn, and the wiring goes back into the model by the extraction issue; the offset row's 270 runs alone would take about 75 minutes on 2 cores at that speed, so the benches' time on the extracted block must be cut before the block is listed with its layout (fifth review, case 27)
     - superseded by cases 73, 74 and 79; ota:spec:ugf and ota:spec:pm

Block layout and its extraction
-------------------------------

Cases 77 to 90 come from a review of the whole block's layout by a helper with no part in it, which read the plan, the specification and the requirement and measured the GDS and its extraction at 252e086, before the trunks of the pairs were reordered.

.. list-table::
   :header-rows: 1
   :widths: 30 8 40 22

   * - failing case
     - severity
     - fix, and the test or run that covers it
     - state
   * - 73. The input stage's n-tap ring shared one n-well with the tail and the input pair, and the RC extraction couples every body and contact on one well to the others: the core held 111737 resistors, 90477 on vdd, and the loop bench took 74 s a run on the core alone against 33 s with the ring apart
     - medium
     - the ring's tap stands in an n-well frame of its own, a well space clear of the wells inside (252e086); the core now extracts with 36471 resistors
     - mended; signoff run, drc, lvs and pex of ota_core and ota
   * - 74. A pair's drain trunks, and its gate trunks, ran side by side at the least metal 2 space the length of the pair: in the block's extraction the folding nodes coupled to each other by 164 fF and the input gates by 139 fF, and the loop missed the pm row at all 18 points (56.84 deg at its least, ss, 125 C, 1.26 V)
     - high
     - a pair's source trunk runs between its drains' trunks and its two gate trunks stand 1 um apart (2ba609e), and every diffusion trunk 0.64 um from the next (b66cb67); the couplings fell to 19.3 and 78.6 fF, and the extracted loop meets the pm row at all 18 points, 60.35 deg at its least (ss, -40 C, 1.26 V)
     - mended for pm; the unity-gain frequency still misses at 125 C, ota:spec:ugf
   * - 75. The planted fault half_tail rebuilt only the netlists, so once the rows judge the extraction it would have been judged on the clean layout in its copy
     - medium
     - its build is make cells layout (81c2785)
     - signoff run, faults
   * - 76. The symmetry check stops with an error on the block, whose top cell draws only the buses and port tracks, so that most differential nets have no shapes there
     - low
     - not run on the block; its own metal 3, metal 4 and via3 are held to their mirror image by a test
     - tests/test_top.py
   * - 77. Every bench drives vcm from an ideal source. In the layout vcm picks up 32.9 fF from each output, 24.9 fF from cmfb_out and 40.6 fF from ibias and has no decoupling, and at ss, -40 C, 1.26 V cmfb_pm falls from 47.9 deg to 40.1 deg when vcm comes through 50 kOhm
     - high
     - not mended; a MIM decoupling capacitor from vcm to vss beside the CMFB, the vcm bus moved away from the output buses, and the largest allowed vcm source impedance stated in the datasheet with a cmloop point at that impedance
     - open; pamkit:view:datasheet
   * - 78. Sign-off runs without density, and the block's layer densities are 1.7 % (li) to 8.0 % (met4) against the kit's 40 % minimum, so a chip's fill will land beside the pairs' trunks and in the channels, unmirrored and outside the extraction
     - high
     - not mended and not simulated; the kit's fill on a copy of the block, extracted and run through the loop rows, or a fill keep-out or a mirrored pre-fill over the pairs and channels
     - open; outside the specification, listed here
   * - 79. On the extracted block every ngspice analysis after the first sets the netlist up again, which takes 2 to 3 s a run, and the spec group took 2907 s on 4 cores at 252e086, far past CI's 60 minutes on 2 cores
     - medium
     - the benches take their operating point from their first analysis, keep only the vectors they print, sweep fewer AC points with the crossing read on a fitted curve, take longer transient steps and ramp the swing in a transient (dfa8e57); the offset bench carries its two probes in two AC runs instead of four (case 91); tests/test_bench_resolution.py holds each shortened bench against a finer run
     - open; ``.ci/run`` on a clean clone pinned to 2 cores at c07d05c reached its 52nd offset run after 32 minutes, an offset run every 7.7 s, so the whole run would take about 75 minutes; signoff/ota.toml lists ota without its layout until the benches fit, pamkit:block:layout
   * - 80. inp and outp are pinned at the top left corner and inn and outn at the top right, 434 um apart, so a user cannot run the differential lines as pairs
     - medium
     - not mended; the signal ports grouped near the axis, inp beside inn and outp beside outn, with vss between them
     - open; listed here
   * - 81. Shapes met the block's edge: the vb3 track at the bottom edge, the rails at the side edges, and no boundary layer
     - medium
     - a boundary 1 um outside every shape on the sides and bottom, and on the port pins at the top (2ba609e)
     - mended; tests/test_top.py, the boundary test
   * - 82. The top cell labels every net of the parts, so a plain Magic and netgen run joins pieces of one name: with the two via3 that join the CMFB's vcm to the ports deleted, KLayout splits vcm into three nets while netgen still reports a unique match, among 46 warnings of labels on unconnected nodes. signoff flattens and renames labels, which was not checked for this cut
     - medium
     - not mended; the shipped GDS with port labels only and the inner names in a copy for the checks, and a planted fault that opens one bus via3 and must fail LVS
     - open; pamkit:fault:open_sense_lvs is the first such fault
   * - 83. The NMOS sinks, correction devices and bottom cascodes, whose drains are the folding nodes and the outputs, sit in open substrate with their rows' tap rails only
     - low
     - not mended; a p-tap ring around the NMOS bands, and the spacing to switching circuits in the datasheet
     - open; listed here
   * - 84. The inp track runs 64 um beside outp at 0.4 um, and inn beside outn, 4.89 fF of in-phase coupling a side that the benches' feedback sources hide
     - low
     - not mended; the vss track between the input and output tracks
     - open; listed here
   * - 85. The cmfb_out and cmfb_in pins are 4.8 um apart with five pins between them, so the user's joining wire must hop the port row
     - low
     - the two ports leave on metal 5 straps to the bottom edge, cmfb_in on the axis between the two cmfb_out pins, 3.2 um apart (7d3df7e)
     - mended; tests/test_top.py
   * - 86. The block covers 138948 um2 at 252e086, against 5000 um2 on the area row and 22696 um2 in the model, most of it empty beside the CMFB and the bias
     - low (a stretch row)
     - not mended; the CMFB and the bias beside the narrower bands of the core
     - printed by signoff run as the area stretch row, missed
   * - 87. The guard-ring rule judges only the input stage and the native pairs (1130 gates) and accepts a ring with no contact or no net
     - low
     - kept as in case 68; the other roles are named in doc/layout.rst
     - make check-ring
   * - 88. The outputs, vcm and ibias run on metal 4 buses where a user's power grid would go, and each rail reaches the core through one via3 at each track
     - low
     - not mended; metal 4 obstructed whole in the LEF, and two via3 at each rail joint
     - open; pamkit:view:lef
   * - 89. A table of wiring summed by net would count the coupling between partner nets once, while it acts twice in the differential half circuit
     - medium
     - the table keeps couplings between partner nets apart and the model doubles them at its differential nodes
     - not built; issue of the extraction's wiring in the model
   * - 90. Inside the pairs the two halves are still not mirror images (case 64): at 2ba609e inn couples to foldn by 20.6 fF and inp to foldp by 5.0 fF, ibias to foldp by 27.6 fF and to foldn by 19.8 fF, and vbs to ptopp by 33.4 fF and to ptopn by 25.2 fF
     - medium
     - not mended; the second row's trunk order drawn as the mirror of the first's
     - listed miss; tests/test_core.py (xfail)
   * - 91. The offset bench's four AC runs cost a repeated set-up each on the extracted block, and the 270 offset runs set CI's time
     - medium
     - the bench carries the differential and the CMFB probe in two AC runs, the CMFB's injection flipped in sign between them, and reads both loop gains from the voltage injection alone, which on the schematic agrees with the four separate Tian runs within 4e-7 dB at 36 samples; a resistive load at cmfb_in, which the block has not, reads high, so the test that loads the break to 20 dB fails
     - listed miss; tests/test_benches.py, the loaded break (xfail, not strict)

CMFB loop with the inputs held
------------------------------

Case 92 is the fault of the held loop and case 96 that of the differential loop on the extraction. Cases 93 to 104 come from a review by a helper with no part in the work, which read the plan, the specification and the requirement and ran standalone decks on the schematic and on the extraction at ead90af, outside CI; their figures are those of that block. Cases 105 and 106 are tests of the point of ead90af that failed, and cases 107 to 112 were found while the block was sized again.

.. list-table::
   :header-rows: 1
   :widths: 30 8 40 22

   * - failing case
     - severity
     - fix, and the test or run that covers it
     - state
   * - 92. Inputs held, 2 pF alone on each output: the CMFB loop had 38.3 deg on the schematic, 28.0 extracted
     - high
     - node Y's source over four rows, the layout's wiring and the fixture's CMFB gain in the sizing model, correction devices at twice the diode's fingers, a point chosen with them: 72.57 deg on the schematic, 70.84 extracted (8cbb9ba)
     - mended; signoff run, spec cmfb_pm_held/schematic; tests/test_extracted.py
   * - 93. On the extraction the held loop misses at all 18 points, 39.43 to 44.24 deg. As lumped capacitance on the schematic at ss, -40 C, 1.14 V, node Y's 243 fF of wiring costs 13.2 deg, cmfb_in's and cmfb_out's 140 fF 9.2 deg, the folding nodes 3.8 deg and the sense tails 1.7 deg
     - high
     - the wiring of Y, the CMFB nets, the folding nodes, the outputs and the top drains in the sizing model, and node Y's trunks shortened by the CMFB source's four rows
     - mended as case 92
   * - 94. In a switched-capacitor stage in its amplifying phase on the extraction the CMFB margin falls towards the held loop's as Cf falls: 49.6 to 54.2 deg at a gain of 1 (1 pF and 1 pF), 43.0 to 43.3 deg at a gain of 8 and 41.4 to 41.6 deg at 16
     - high
     - as case 93
     - open; the reviewer's deck, not in CI
   * - 95. In a resistive gain of 4 with the inputs below the outputs, 100 and 400 kOhm, the extracted CMFB margin is 38.1 to 43.0 deg; with 20 and 80 kOhm the outputs rest 15 to 35 mV below vcm and the CMFB gain at 10 Hz is 22 to 24 dB
     - high
     - as case 93 for the margin; the least feedback resistance in the datasheet
     - open; pamkit:view:datasheet
   * - 96. The pm row, met on the earlier block's extraction, misses on this one's at 15 of 18 points, 58.73 deg at its least (ss, 125 C, 1.26 V), while the unity-gain frequency is now met there, 20.35 MHz at its least
     - high
     - the point chosen again with the layout's wiring in the model: 72.59 deg at its least on the extraction (8cbb9ba)
     - mended; tests/test_extracted.py, the loop bench at ss, 125 C, 1.26 V
   * - 97. The model's CMFB loop reads 10.3 to 10.9 deg above the cmheld bench on the schematic at every point and its crossing 26 % higher (13.26 against 10.52 MHz at ss, -40 C, 1.14 V); an ideal ibias explains the crossing, and holding all five bias nodes gains at most 1.4 deg
     - high
     - the wiring added: at the point of 8cbb9ba the model reads 68.84 deg, below the schematic's 72.57 and the extraction's 70.84; ibias is not a node of the model, and no test holds cmfb_pm or cmfb_ugf to a bench
     - open; pamkit:sizing:forward
   * - 98. The VB3 capacitor reads 1029 to 1049 fF over the 18 points and the block starts from its supply ramp, but on the extraction it adds only 0.4 to 0.6 deg to the held loop, since the extracted VB3 net already carries 690 fF
     - low
     - kept; on the schematic it lifts the held loop from 47.0 to 54.4 deg at ss, -40 C, 1.14 V. Its size could come from the extracted net
     - tests/test_decap.py
   * - 99. A capacitance on the ibias pin costs the extracted held loop 4.3 to 5.8 deg at 10 pF and 7.3 to 9.0 deg at 1 uF, while every bench feeds ibias from an ideal source
     - medium
     - not mended; the largest pin capacitance and a high-impedance reference in the datasheet, or a filter on the sinks' gate line inside the block
     - open; pamkit:view:datasheet
   * - 100. The CMFB probe unwrapped its phase from 10 Hz, where the extracted block with the inputs held sits near +-180 deg, so its sense check at 100 kHz could be 360 deg off and withhold a sound loop's margin
     - medium
     - the phase is read modulo 360 deg at 100 kHz and at the crossing (1262940)
     - mended; tests/test_crossing_fit.py, a planted loop at -178 deg
   * - 101. At 3 points a decade the extracted cmheld phase reads 0.6 to 0.7 deg low at 125 C against 40 points a decade (40.41 against 41.09 deg), while tests/test_bench_resolution.py holds 0.2 deg only for loop and cmloop at tt on the schematic
     - low
     - not mended; a second AC run over one decade around the first fall, and the resolution test on cmheld at ss, 125 C, 1.14 V
     - open; listed here
   * - 102. With the inputs held, 1 mV at an input drives the outputs 424 to 572 mV apart, the common mode 67 to 109 mV off and the CMFB gain at 10 Hz to -4.3 dB at ss, -40 C, 1.14 V, so the held figure exists only at balance
     - medium
     - not mended; a wider linear range of the sense pairs, or the datasheet's statement that with held inputs the common mode is not held
     - open; pamkit:view:datasheet
   * - 103. The CMFB ports sit on metal 5 at the bottom edge, 405 um below the signal pins on the power grid's layer, the signal inputs are 534 um apart, and 100 fF of user wire on cmfb_in costs the extracted held loop 4.7 deg
     - low
     - not mended; metal 5 obstructed over the straps in the LEF, and the datasheet's largest wire between the two pins
     - open; pamkit:view:lef
   * - 104. The block covers 219866 um2, 8.1 times the model's 27217 um2
     - low (a stretch row)
     - not mended; area_overhead fitted to the drawn floorplan
     - printed by signoff run as the area stretch row, missed
   * - 105. At the point of ead90af the supply bench's 1 us steps turn a block with swapped inputs, whose positive feedback should latch it, into a ring at the step rate (0.13 mV at 70 us), so the bench reads its supply current; with 20 ns steps it latches and the figure is withheld
     - medium
     - not mended; a shorter largest step in the supply bench, whose cost on the extraction is not measured; the loop bench withholds pm_deg of such a block
     - listed miss; tests/test_benches.py (xfail)
   * - 106. The model's DC gain at the point of ead90af is 1.2 dB below the loop bench's at tt, 27 C (61.7 against 62.9 dB at 1.14 V), past the agreement test's 1.0 dB, because its VB3 is 14 mV low and its folding and top-drain nodes sit 11 to 15 mV nearer the sinks' and sources' knees
     - low
     - not mended; the model's VB3 diode stack brought within a few mV of ngspice's. At the point of 8cbb9ba, with the model evaluated without wiring as the schematic has none, the test passes
     - tests/test_model_agreement.py
   * - 107. The model's CMFB loop gain at 10 Hz was the held loop's: 42.64 dB at ss, -40 C, 1.14 V for the point of e5692b3, whose cmloop bench read 17.80 dB there in the fixture and whose offset bench withheld all 30 samples
     - high
     - the fixture's loop in the model, with the tail's output conductance closing the inputs' common-mode loop: 23.68 dB against the cmloop bench's 25.61 dB at ss, -40 C, 1.14 V (8cbb9ba)
     - mended; tests/test_model_agreement.py
   * - 108. The model's wiring is the block's of 3ee5555 for every point: at 8cbb9ba the extraction puts 512 fF on each folding node against the model's 589, 290 fF on each top drain against 476 and 215 fF on the CMFB diode node against 171
     - medium
     - not mended; wiring scaled with the devices and rows on each node
     - open; pamkit:sizing:forward
   * - 109. At fs, -40 C, 1.26 V the outputs rest 20.13 mV above vcm in the cmheld bench (19.87 mV in the loop bench), so cmheld withholds its figure; the model has no skewed corner
     - medium
     - not mended; the skewed corners in the exploration, or more CMFB gain at the fast PMOS corner
     - open; pamkit:study:crossings (make crossings at 8cbb9ba)
   * - 110. The model's node voltages take four passes, which leave the natives' common source 15.4 mV off at one kept point of the sizing tests' draw; six passes settle it
     - low
     - not mended; more passes, whose cost over the exploration is not measured
     - listed miss; tests/test_sizing.py (xfail)
   * - 111. The model's wiring was summed from Magic's RC netlist, which counts each net's capacitance to vss in full beside its coupling capacitors: about 1.7 times the 298 fF on each folding node that the benches' netlist carries at 8cbb9ba
     - medium
     - not mended; the wiring taken from the netlist of signoff extract, and the point chosen again; the model is pessimistic until then
     - open; pamkit:sizing:forward
   * - 112. At 8cbb9ba the model's settling time reads 37.6 ns against the settle bench's 29.3 ns at tt, 27 C, 28 % long, past the test's 25 %
     - low
     - not mended; the bound of the ringing is late at 73 deg of margin (doc/model.rst, section Stretch figures)
     - listed miss; tests/test_stretch_benches.py (xfail)

