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

Every bench is a plain ngspice deck in benches/ that instantiates ``xdut`` of ``ota`` and includes benches/fixture.sp: the {cload} loads, the unity feedback (a DC source of shift from each output to the opposite input, so the input common mode is vdd/2 + shift) and the probe sources of the differential loop. Each bench takes shift from cells/ota_bench.spice, which ``pamkit netlist`` writes with cells/ota.spice from the input common mode of the chosen point in designs/ota.toml and which the rebuilt check of signoff compares; no bench types a value of its own. For the present point it is -0.2749 V, so the input common mode is 0.295 V at 1.14 V and 0.355 V at 1.26 V. Every figure holds at that input common mode only: with the inputs at the output common mode (shift = 0) the loop bench gave 48.2 dB and 15.6 MHz at ss, -40 C and 1.14 V, so the block is not a unity-gain buffer at vcm. Every bench runs under the KLU solver ([spice] of signoff/ota.toml, and pamkit/benchdeck.py for the standalone decks), which gives the figures of SPARSE to five digits in 23 to 41 % less time (design review, case 57), except the noise bench, which selects SPARSE because ngspice has no noise analysis under KLU. The loop, cmloop and offset benches start their operating point from a .nodeset at the working state, and the supply bench, which has none, shows that the block reaches that state from a supply ramp. The settle bench sets no nodeset on the outputs, because its final value and the start of its transient hold each output 0.1 V from vdd/2, and from a nodeset at vdd/2 the extracted block needs gmin stepping for each of them.

The benches are written for their run time on an extracted netlist, where ngspice sets the netlist up again for every analysis after the first (about 2.4 s on the extracted core, against 0.03 s for an AC point). The AC benches and the noise bench therefore take their operating point from their first AC or noise run (option keepopinfo) and run no op of their own, and every bench except the noise bench keeps only the vectors that its figures use. In the HSPICE compatibility mode that the kit needs, ngspice solves every point of a DC sweep afresh from the nodeset, which takes seconds a point on the extracted core, so the swing bench ramps its input in a transient, where each step starts from the one before.

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - figures
     - withheld (may_fail)
   * - loop
     - AC at 3 points a decade from 10 Hz to 1 GHz, Tian's double injection through the feedback sources, each quantity the differential half of the two sides; the unity crossing is read on the curve through the five points around the first fall through 0 dB, with log frequency as a polynomial in the gain and the phase as a polynomial in log frequency
     - dc_gain_db (10 Hz), ugf_mhz, pm_deg, cm_error_mv
     - ugf_mhz and pm_deg when the loop has no crossing; pm_deg when the loop gain's phase at 10 Hz is 90 deg or more from 0, as in a block whose feedback is positive
   * - cmloop
     - AC at 3 points a decade from 10 Hz to 1 GHz, Tian's double injection between cmfb_out and cmfb_in, the unity crossing read as in the loop bench
     - dc_gain_db, ugf_mhz, pm_deg, cm_error_mv
     - pm_deg when abs(cm_error_mv) > 20, or when the loop gain's phase at 10 Hz is 90 deg or more from 0
   * - supply
     - transient: vdd ramps from 0 in 10 us, ibias (through a PMOS mirror, pfet_01v8_lvt at L = 4 um and W = 8 um, from an ideal reference) and vcm from 20 to 30 us, read at 70 us, with no .nodeset or .ic; steps of up to 1 us at reltol 1e-4
     - idd_ua (the mirror's diode current included), ibias_ua, cm_error_mv, and the largest common-mode and differential output errors from 60 to 70 us (cm_worst_mv, dm_worst_mv)
     - idd_ua when cm_worst_mv or dm_worst_mv > 20
   * - offset
     - the operating point in unity feedback, one mismatch sample a run, and two AC runs at 10 Hz that inject through the feedback sources and between cmfb_out and cmfb_in at once, the CMFB's injection flipped in sign between them, so that their half sum gives the differential loop gain and their half difference the CMFB's, each from the voltage injection alone. Both breaks drive only gates, so at 10 Hz Tian's current injection would change the readings by under 1e-6 dB, and a resistive load at cmfb_in would read high (design review, case 91)
     - vos_mv = -vod (1 + 1/A), cm_error_mv, gain_db, cmfb_gain_db
     - vos_mv when cmfb_gain_db < 20, gain_db < 50, or either loop gain at 10 Hz has a negative real part. cm_error_mv withholds nothing, because mismatch moves the output common mode of a sound sample by more than 20 mV.
   * - noise
     - .noise from a source in series with the inn side of the feedback, so referred to the differential input; SPARSE solver, since ngspice has no noise analysis under KLU
     - vn_1mhz_nv, the density at 1 MHz, a point of the sweep; vn_total_uv, the noise integrated from 1 Hz to 20 MHz (10 points a decade)
     - vn_1mhz_nv when abs(cm_error_mv) > 20
   * - cmrr
     - AC at 10 Hz, one mismatch sample a run: a differential and a common-mode injection through the feedback sources give vod, vid and vic at the block, and the two runs solve vod = Add vid + Acd vic; then the CMFB probe of the offset bench
     - cmrr_db = 20 log(abs(Add) / abs(Acd)), gain_db of Add, cmfb_gain_db, cm_error_mv
     - cmrr_db when cmfb_gain_db < 20 or the CMFB loop gain has a negative real part
   * - settle
     - transient, 145 ns after the feedback sources step by 0.2 V in opposite directions at 5 ns (0.1 ns edges), which takes the differential output from -0.2 to +0.2 V; the final value is the operating point with the sources at their end values; 1 ns largest time step
     - ts_ns, the last time the output is more than 0.4 mV (0.1 % of the step) from the final value, after the step; slew_v_us, the steepest slope from 1 ns after the step
     - ts_ns when abs(cm_error_mv) > 20 or the output ends outside the band
   * - swing
     - transient ramps from rest to +0.5 V and to -0.5 V in 1 ms of a source that moves both inputs apart about the feedback (vid = vdm - vod), read in 25 mV steps at reltol 1e-6; the ramp is slow enough to leave the block at its DC operating point; the incremental gain is d(vod)/d(vid) along the ramp
     - vpp_diff between the ends where the gain falls 6 dB below gain_db, the gain of a 10 Hz injection at rest; vod_low and vod_high, the ends; cm_shift_mv, the output common mode's move from rest at the low end and then at the high end
     - the range when abs(cm_error_mv) > 20, or when the gain stays within 6 dB to the end of a ramp

tests/test_benches.py puts 3 mV in series with either input of the offset bench, without mismatch, and reads +3.0 and -3.0 mV against 0.0 without it.

Each bench without a binding row is held against a hand calculation or a second simulation at tt, 27 C and 1.2 V in tests/test_stretch_benches.py.

.. list-table::
   :header-rows: 1

   * - bench
     - held against
     - reading, tolerance
   * - noise
     - the model's noise at the block's point (each device of the input pair, sinks, correction devices and top sources, 4kT gamma gm and flicker, referred by the input device's gm), and the input pair's thermal noise alone as a floor
     - 10.96 against 11.42 nV/rtHz, 15 %
   * - settle
     - slew_v_us against (I_tail / 2 + min(I_tail / 2, I_source)) / c_out with the model's currents and output capacitance; ts_ns of a 40 mV step, which stays linear, against ln(1000) closed-loop time constants of the loop bench's unity-gain frequency
     - 16.9 against 15.6 V/us, 20 %; 27.4 ns against 40.2 ns, from half to all of it
   * - swing
     - each end of the range held as an operating point, with the gain of a 10 Hz injection there and the output common mode
     - 6 dB below gain_db within 0.5 dB; the common mode within 3 mV of cm_shift_mv
   * - cmrr
     - one finger of one input device widened from 2 to 3 um and no other mismatch, against the same sample with the feedback opened at 10 Hz by a 10\ :sup:`12` H choke, where Add = vod / vid and Acd = vod / vic are read directly
     - 103.75 dB both ways, 0.5 dB; without the finger the bench reads 266 dB

tests/test_bench_resolution.py holds each bench's coarse sweep, ramp or time step against a finer run of the same deck at tt, 27 C and 1.2 V.

.. list-table::
   :header-rows: 1

   * - bench
     - held against
     - tolerance
   * - loop, cmloop
     - the same deck at 40 points a decade
     - dc_gain_db 0.02 dB, ugf_mhz 0.3 %, pm_deg 0.2 deg
   * - supply
     - steps of 0.1 us at the default reltol
     - idd_ua and ibias_ua 0.1 %
   * - settle
     - steps of 0.25 ns
     - ts_ns 1 %, slew_v_us 2 %
   * - noise
     - a noise run at 1 MHz alone
     - vn_1mhz_nv 0.5 %
   * - swing
     - a DC sweep in 25 mV steps around the high end of the range
     - vod_high 0.2 %

A step applied through the feedback sources first divides between the input gates and the loads: about a third of it reaches the outputs within the 0.1 ns edge (vod jumps from -0.200 to -0.057 V at tt, 27 C), which is why the slew rate is taken from 1 ns after the step.

Results
-------

The block is point 1 of the set with the margins of the exploration at 7d08f2f (doc/sizing.rst), written to designs/ota.toml by ``make choose``. Its input common mode is 0.295 V at 1.14 V (shift = -0.2749 V), and 0.355 V at 1.26 V. ``signoff run signoff/ota.toml --only spec -v`` on the netlists of beb25a7, which the later commits did not change, ran every bench on the schematic at tt, ss and ff, at -40, 27 and 125 C and at 1.14 and 1.26 V, and the offset bench on 30 mismatch samples at each corner and temperature, at each corner's own supply (1.2 V at tt, 1.14 V at ss, 1.26 V at ff). Every binding row is met at every point, and every offset sample gave a figure. A part of the margin of 1 meets the row with the margin of designs/ota-space.toml (3 dB, 10 %, 5 deg, 10 deg, 5 % and a quarter of the offset limit), and 0 at its limit. Two rows miss their margin: the CMFB phase margin (0.88 of it) and the supply current (0.91 of it, 143.2 uA against 142.5 uA); the design review, cases 49 to 52, gives the points tried for a block with every margin. The model's worst figures are those of designs/ota.toml; the model's supply current leaves out the 2.5 uA of the bench mirror's diode.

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
     - 56.82 dB
     - ff, 125 C, 1.14 V
     - 2.27
     - 56.30 dB
     - ff, 125 C, 1.14 V
   * - ugf
     - at least 20 MHz
     - 22.98 MHz
     - ss, 125 C, 1.14 V
     - 1.49
     - 22.64 MHz
     - ss, 125 C, 1.14 V
   * - pm
     - at least 60 deg
     - 65.7 deg
     - ss, -40 C, 1.26 V
     - 1.14
     - 66.6 deg
     - ss, -40 C, 1.26 V
   * - cmfb_pm
     - at least 45 deg
     - 53.8 deg
     - ss, -40 C, 1.26 V
     - 0.88
     - 58.5 deg
     - ss, -40 C, 1.14 V
   * - supply_current
     - at most 150 uA
     - 143.2 uA
     - ff, 125 C, 1.26 V
     - 0.91
     - 139.7 uA
     - ff, 125 C, 1.26 V
   * - offset
     - -6 to 6 mV, mean and 3 sigma
     - 2.90 mV
     - ff, -40 C
     - 2.07
     - 3.02 mV (3 sigma)
     - ff, -40 C, 1.26 V

The supply bench read idd_ua at all 18 points, which it withholds unless the outputs end within 20 mV of vcm, so the block started from a supply ramp at every point. Without mismatch the loop bench's output common mode lies from 12.7 mV below to 5.2 mV above vcm over the 18 points, and the supply bench ends 13.0 mV below vcm at ff, 125 C and 1.14 V (the only supply points read).

``signoff sim signoff/ota.toml noise settle swing cmrr`` at ecdf92a ran the four benches of the stretch rows on the schematic at each corner's own temperature and supply (tt, 27 C, 1.2 V; ss, 125 C, 1.14 V; ff, -40 C, 1.26 V), and the cmrr bench on 30 fixed-seed mismatch samples at tt. The stretch rows gate nothing. Three are met, and the swing row misses at every corner. The model's figures are those of the block's point at the same corner and supply. The model has no CMRR.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss
     - ff
     - model at tt, ss, ff
   * - noise
     - at most 20 nV/rtHz at 1 MHz
     - 10.96
     - 13.84
     - 9.07
     - 11.42, 14.20, 9.60
   * - settling
     - at most 100 ns to 0.1 %
     - 56.2
     - 56.3
     - 49.6
     - 46.0, 51.3, 42.7
   * - swing
     - at least 0.8 V peak to peak
     - 0.592 (missed)
     - 0.585 (missed)
     - 0.647 (missed)
     - 0.377, 0.477, 0.313
   * - cmrr
     - at least 60 dB, every sample
     - 76.1 (sample 25), up to 129.2
     - not run
     - not run
     - none

Beside them the benches read a slew rate of 16.9, 15.9 and 17.7 V/us (model 15.6, 15.0 and 16.2 V/us), an integrated input noise of 50.2, 64.2 and 41.4 uV from 1 Hz to 20 MHz, and an output common mode that rises 63.5, 25.2 and 101.9 mV from rest at either end of the swing range. The swing is set by the CMFB's sense pairs: once a native pair has steered most of its tail, the output common mode climbs and the gain falls, as case 20 of the plan's fourth review foresaw. The model's swing is four times the CMFB's linear range at 90 % steering, which reads 18 to 52 % below the bench, and its swing from the output devices' headroom alone is 1.16, 0.86 and 1.40 V (design review, case 55). Over the 30 cmrr samples the CMFB loop gain at 10 Hz is 36.0 dB at least and the differential gain 59.4 dB at least. The model's estimate of the drawn area is 22700 um2, against the 5000 um2 of the area row; the layout is not drawn.

The input common mode of the benches is 0.295 V at 1.14 V. ``benches/crossings.py --processes tt ss ff --input-common-mode V`` at 53f0b97 ran the loop, cmloop and supply benches at the specification's 18 points with other input common modes (V at 1.14 V, each 0.06 V higher at 1.26 V). Every binding row of those benches held at 0.15 and 0.45 V, as at 0.295 V. At 0.10 V the unity-gain frequency fell to 19.4 MHz (ff, 125 C, 1.14 V), and at 0.05 V the DC gain to 47.3 dB there too; at 0.50 V one cmloop and one supply run gave no figure, and at 0.55 V four of each, where the output common mode left vcm by 64 mV (ss, -40 C, 1.14 V), because the tail has no headroom left. So the rows hold from about 0.15 to 0.45 V at 1.14 V; the points between the tried values were not run, and the offset row was run at 0.295 V only.

At the skewed corners sf and fs, at -40, 27 and 125 C and at 1.14 and 1.26 V, ``make crossings`` (benches/crossings.py) at 53f0b97 found every binding row of the loop, cmloop and supply benches met: dc_gain 55.16 dB (fs, 125 C, 1.14 V), ugf 23.05 MHz (sf, 125 C, 1.14 V), pm 66.3 deg (fs, -40 C, 1.14 V), cmfb_pm 53.3 deg (sf, -40 C, 1.26 V) and the supply current 147.1 uA at most (fs, 125 C, 1.26 V). signoff judges none of these points (design review, section Corner crossings).

``signoff sim signoff/ota.toml offset --schematic --corner tt --samples 300 --at temp=27`` at 53f0b97 ran the offset bench on 300 fixed-seed mismatch samples at tt, 27 C and 1.2 V: every sample gave a figure, the mean is 0.05 mV and the sigma 0.93 mV, so the mean and three sigma span -2.74 to 2.84 mV against the limit of 6 mV. The least CMFB loop gain at 10 Hz over the samples is 36.0 dB, the least differential gain 59.2 dB, and the output common mode lies within 14.0 mV of vcm in every sample.

``signoff sim signoff/ota.toml BENCH --schematic`` prints each bench's figures at every point and leaves them in build/signoff/ota.sim.BENCH/spec/values.csv.

Extracted block
---------------

Once the block is listed with its layout (doc/layout.rst), signoff simulates every bench on its RC extraction. The block is drawn, but signoff/ota.toml lists it without its layout for now, because on its extraction the benches take about 75 minutes of ``.ci/run`` on 2 cores against 60 (design review, case 79), so CI judges the rows on the schematic and the figures below come from runs outside CI. ``signoff run signoff/ota.toml --only spec -v -j 5`` on the layout of b66cb67 with the benches of the following commit (the swing bench as it stood before its end search was moved to the first 25 mV step) gave the extracted figures below at the same 18 points and 30 samples. The schematic column is the ROW/schematic items of ``.ci/run`` at 732d076, with the same benches.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - schematic, worst
     - extracted, worst
     - where (extracted)
   * - dc_gain
     - at least 50 dB
     - 56.82 dB
     - 56.58 dB
     - ff, 125 C, 1.14 V
   * - ugf
     - at least 20 MHz
     - 22.97 MHz
     - 18.27 MHz, missed at the six points at 125 C
     - ss, 125 C, 1.14 V
   * - pm
     - at least 60 deg
     - 65.65 deg
     - 60.35 deg
     - ss, -40 C, 1.26 V
   * - cmfb_pm
     - at least 45 deg
     - 53.82 deg
     - 49.03 deg
     - ss, 27 C, 1.26 V
   * - supply_current
     - at most 150 uA
     - 143.17 uA
     - 142.79 uA
     - ff, 125 C, 1.26 V
   * - offset
     - -6 to 6 mV, mean and 3 sigma
     - 2.69 mV
     - 2.59 mV
     - ff, -40 C
   * - noise (stretch)
     - at most 20 nV/rtHz
     - 13.84
     - 13.99
     - ss
   * - cmrr (stretch)
     - at least 60 dB
     - 77.86 dB
     - 79.25 dB
     - tt, sample 17
   * - settling (stretch)
     - at most 100 ns
     - 56.33 ns
     - 81.87 ns
     - ss
   * - swing (stretch)
     - at least 0.8 V
     - 0.585 V
     - 0.565 V, missed
     - ss

The layout's wiring costs the loop about a fifth of its unity-gain frequency, and the unity-gain frequency row misses at 125 C, where the input pair's transconductance is lowest. It stays open in signoff/pending until the wiring is fed back into the sizing model and the block is sized again. The phase margin holds by 0.35 deg only after the pairs' trunks were spaced (design review, case 74). The offset bench's two combined runs read the same figures as the four separate Tian runs before them: on the schematic at the 9 corner and temperature points with 4 samples each, gain_db, cmfb_gain_db and vos_mv agreed within 4e-7 dB, 0 dB and 1e-10 mV. The extracted figures above were made with the three-run form of the offset bench, which agrees with both to the same digits.

