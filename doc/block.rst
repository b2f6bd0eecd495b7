Block
=====

The fully differential folded-cascode OTA with native CMFB, its bias from ibias and its benches. ``pamkit size --choose`` (``make choose``) writes the chosen point of build/sizing/pareto.npz to designs/ota.toml, and ``pamkit netlist`` (``make cells``) writes cells/ota.spice from it. Both files are generated and say so.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V and ground
   * - inp, inn
     - input
     - differential input, gates of the PMOS input pair
   * - outp, outn
     - output
     - differential output
   * - vcm
     - input
     - output common-mode reference, VDD/2 in every bench
   * - ibias
     - input
     - 2.5 uA reference current, sunk by the block
   * - cmfb_out
     - output
     - drain of the CMFB diode
   * - cmfb_in
     - input
     - gates of the correction devices; joined to cmfb_out outside the block

Circuit
-------

Every device is a whole number of 2 um fingers at one of the tables' lengths (designs/ota.toml), and each role is one primitive subcircuit ``ota_ROLE`` (pamkit/block.py). A matched pair with a shared source is a common-centroid pair where each device has a multiple of 4 fingers, and otherwise two rows of single fingers. The netlist holds no ideal element and no m=.

.. list-table::
   :header-rows: 1

   * - part
     - devices
   * - core
     - PMOS tail and input pair, NMOS sinks with the correction devices beside them, NMOS bottom cascodes on VB3, PMOS top cascodes on VB4, PMOS top sources on VBS
   * - CMFB
     - two native pairs (nfet_03v3_nvt) that compare each output with vcm on NMOS sense tails; their vcm-side drains meet at node Y, fed by a PMOS CMFB source on VBS, and the rest of its current flows through a PMOS cascode on VB4 into the NMOS CMFB diode at cmfb_out
   * - bias
     - ibias into the sink replica under its cascode replica on VB3; NMOS legs from the sink replica's gate into the PMOS tail and source replicas (VBP, VBS) and the PMOS VB4 diode; a PMOS leg from VBP into the NMOS VB3 diode stack
   * - start-up
     - none: with ibias flowing, the bias has no state without current (judged by reading), since the ibias pin rises onto the legs' gates until VB3 turns the cascode replica on; the supply bench starts the block from a supply ramp at every corner (section Results)

Benches
-------

Every bench is a plain ngspice deck in benches/ that instantiates ``xdut`` of ``ota`` and includes benches/fixture.sp: the {cload} loads, the unity feedback (a DC source of shift from each output to the opposite input, so the input common mode is vdd/2 + shift) and the probe sources of the differential loop. Each bench takes shift from cells/ota_bench.spice, which ``pamkit netlist`` writes with cells/ota.spice from the input common mode of the chosen point in designs/ota.toml and which the rebuilt check of signoff compares; no bench types a value of its own. For the present point it is -0.37 V, so the input common mode is 0.20 V at 1.14 V and 0.26 V at 1.26 V. Every figure holds at that input common mode only: with the inputs at the output common mode (shift = 0) the loop bench gave 48.2 dB and 15.6 MHz at ss, -40 C and 1.14 V, so the block is not a unity-gain buffer at vcm. The loop, cmloop and offset benches start their operating point from a .nodeset at the working state, and the supply bench, which has none, shows that the block reaches that state from a supply ramp.

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - figures
     - withheld (may_fail)
   * - loop
     - AC, Tian's double injection through the feedback sources, each quantity the differential half of the two sides
     - dc_gain_db (10 Hz), ugf_mhz, pm_deg, cm_error_mv
     - ugf_mhz and pm_deg when the loop has no crossing; pm_deg when the loop gain's phase at 10 Hz is 90 deg or more from 0, as in a block whose feedback is positive
   * - cmloop
     - AC, Tian's double injection between cmfb_out and cmfb_in
     - dc_gain_db, ugf_mhz, pm_deg, cm_error_mv
     - pm_deg when abs(cm_error_mv) > 20, or when the loop gain's phase at 10 Hz is 90 deg or more from 0
   * - supply
     - transient: vdd ramps from 0 in 10 us, ibias (through a PMOS mirror, pfet_01v8_lvt at L = 4 um and W = 8 um, from an ideal reference) and vcm from 20 to 30 us, read at 70 us, with no .nodeset or .ic
     - idd_ua (the mirror's diode current included), ibias_ua, cm_error_mv, and the largest common-mode and differential output errors from 60 to 70 us (cm_worst_mv, dm_worst_mv)
     - idd_ua when cm_worst_mv or dm_worst_mv > 20
   * - offset
     - DC in unity feedback, one mismatch sample a run, then the loop gain and the CMFB loop gain at 10 Hz by the probes of the loop and cmloop benches
     - vos_mv = -vod (1 + 1/A), cm_error_mv, gain_db, cmfb_gain_db
     - vos_mv when cmfb_gain_db < 20, gain_db < 50, or either loop gain at 10 Hz has a negative real part. cm_error_mv withholds nothing, because mismatch moves the output common mode of a sound sample by more than 20 mV.

tests/test_benches.py puts 3 mV in series with either input of the offset bench, without mismatch, and reads +3.0 and -3.0 mV against 0.0 without it.

Results
-------

``signoff run signoff/ota.toml --only spec -v`` at commit 0f47893 ran every bench on the schematic at tt, ss and ff, at -40, 27 and 125 C and at 1.14 and 1.26 V, and the offset bench on 30 mismatch samples at each corner and temperature, at each corner's own supply (1.2 V at tt, 1.14 V at ss, 1.26 V at ff). Every binding row is met at every point. A part of the margin of 1 meets the row with the margin of designs/ota-space.toml (3 dB, 5 %, 5 deg, 10 deg, 5 % and a quarter of the offset limit), and 0 at its limit. The model's worst figures are those of designs/ota.toml, from ``make size`` at 83ca944; the model's supply current leaves out the 2.5 uA of the bench mirror's diode, and the bench's mirror delivers 2.47 to 2.53 uA into ibias (doc/design_review.rst, case 42).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - schematic, worst
     - at
     - part of the margin
     - model, worst
     - at
   * - dc_gain
     - at least 50 dB
     - 51.16 dB
     - ff, 125 C, 1.14 V
     - 0.39
     - 51.22 dB
     - ff, 125 C, 1.14 V
   * - ugf
     - at least 20 MHz
     - 21.00 MHz
     - ss, 125 C, 1.14 V
     - 1.00
     - 20.94 MHz
     - ss, 125 C, 1.14 V
   * - pm
     - at least 60 deg
     - 82.2 deg
     - ss, -40 C, 1.14 V
     - 4.44
     - 83.4 deg
     - ss, -40 C, 1.14 V
   * - cmfb_pm
     - at least 45 deg
     - 49.1 deg
     - ss, 125 C, 1.14 V
     - 0.41
     - 52.1 deg
     - ss, 125 C, 1.14 V
   * - supply_current
     - at most 150 uA
     - 138.4 uA
     - ff, 125 C, 1.26 V
     - 1.54
     - 135.0 uA
     - ff, 125 C, 1.26 V
   * - offset
     - -6 to 6 mV, mean and 3 sigma
     - 4.60 mV
     - ss, -40 C
     - 0.94
     - 5.13 mV (3 sigma)
     - ff, -40 C, 1.26 V

In the same offset runs at fbb015e, whose figures the later benches did not change, the output common mode of the 30 samples spreads by 3.95 to 4.33 mV (one sigma) over the nine corners and temperatures, against the model's common-mode sigma of 4.18 mV at ff, -40 C and 1.26 V, and its worst sample sits 16.9 mV from vcm (ss, 125 C), so no sample was withheld. The incremental gain of the samples is 50.7 to 54.9 dB. The supply bench started the block at all 18 points (run at fbb015e, with the outputs ending within 5.7 mV of vcm).

``signoff sim signoff/ota.toml BENCH --schematic`` prints each bench's figures at every point and leaves them in build/signoff/ota.sim.BENCH/spec/values.csv. The CMFB phase margin is 3 deg below the model's at its worst point, and the other rows are within 1.3 deg, 0.1 dB, 0.3 % and 3.4 uA of the model (the offset's 3 sigma of 30 samples is 10 % under the model's).
