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
     - 2.5 uA reference current, sunk by the block; the rows hold at 2.5 uA only (see below)
   * - cmfb_out
     - output
     - drain of the CMFB diode
   * - cmfb_in
     - input
     - gates of the correction devices; joined to cmfb_out outside the block

The binding rows are met with ibias at 2.5 uA only, and no tolerance of the reference has been measured. The loop and supply decks of pamkit/benchdeck.py were run standalone on the flat extraction that ``signoff extract`` writes at 8cbb9ba, at all 18 points, with the loop bench's iref and the supply bench's reference set 10 % off (a script outside the repository). With the reference 10 % high (2.75 uA) the supply current row misses at 13 of the 18 points, every point but tt at -40 C and 1.14 V, ss at -40 C and 1.26 V and ss at 1.14 V, and reads up to 158.36 uA at ff, 125 C and 1.26 V. With it 10 % low (2.25 uA) the unity-gain frequency row misses at 125 C, at ss at both supplies and at tt and ff at 1.14 V, and reads 19.28 MHz at its least at ss, 125 C and 1.14 V. The dc_gain and pm rows of the loop bench are met at both.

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
     - ibias into the sink replica under its cascode replica on VB3; NMOS legs from the sink replica's gate into the PMOS tail and source replicas (VBP, VBS) and the PMOS VB4 diode; a PMOS leg from VBP into the NMOS VB3 diode stack; an NMOS gate capacitor of at least 1 pF from VB3 to vss (bottom_decap)
   * - start-up
     - none: with ibias flowing, the bias has no state without current (judged by reading), since the ibias pin rises onto the legs' gates until VB3 turns the cascode replica on; the supply bench starts the block from a supply ramp at every corner (section Results)

VB3 comes from one diode stack at the leg current, so its impedance is tens of kOhm, and the bottom cascodes' gate capacitance carries the common mode of the folding nodes onto it. The gate capacitor bottom_decap, 19 fingers of nfet_01v8_lvt at L = 4 um, holds VB3 near the CMFB loop's crossing. tests/test_decap.py requires at least 0.9 pF of it at tt and 27 C, with its gate at VB3 as the loop bench sets it at 1.14 V. That test passes in the pytest run at 8cbb9ba; the cmheld bench without the capacitor has not been run at this point.

Benches
-------

Every bench is a plain ngspice deck in benches/ that instantiates ``xdut`` of ``ota``. Every bench but cmheld includes benches/fixture.sp, which holds the {cload} loads, the unity feedback (a DC source of shift from each output to the opposite input, so the input common mode is vdd/2 + shift) and the probe sources of the differential loop. The cmheld bench does not include the fixture. DC sources hold both of its inputs at vdd/2 + shift, and each output carries {cload} alone. Each bench takes shift from cells/ota_bench.spice, which ``pamkit netlist`` writes with cells/ota.spice from the input common mode of the chosen point in designs/ota.toml and which the rebuilt check of signoff compares; no bench types a value of its own. For the present point it is -0.4141 V, so the input common mode is 0.1559 V at 1.14 V and 0.2159 V at 1.26 V. Every figure holds at that input common mode only. The block has not been run at this point with its inputs at the output common mode (shift = 0). Every bench runs under the KLU solver ([spice] of signoff/ota.toml, and pamkit/benchdeck.py for the standalone decks), which gives the figures of SPARSE to five digits in 23 to 41 % less time (design review, case 57), except the noise bench, which selects SPARSE because ngspice has no noise analysis under KLU. The loop, cmloop, cmheld and offset benches start their operating point from a .nodeset at the working state, and the supply bench, which has none, shows that the block reaches that state from a supply ramp. The settle bench sets no nodeset on the outputs, because its final value and the start of its transient hold each output 0.1 V from vdd/2, and from a nodeset at vdd/2 the extracted block needs gmin stepping for each of them.

The benches are written for their run time on an extracted netlist, where ngspice sets the netlist up again for every analysis after the first, which takes far longer than an AC point. The AC benches and the noise bench therefore take their operating point from their first AC or noise run (option keepopinfo) and run no op of their own, and every bench except the noise bench keeps only the vectors that its figures use. In the HSPICE compatibility mode that the kit needs, ngspice solves every point of a DC sweep afresh from the nodeset, which takes seconds a point on the extracted core, so the swing bench ramps its input in a transient, where each step starts from the one before.

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - figures
     - withheld (may_fail)
   * - loop
     - AC at 3 points a decade from 10 Hz to 1 GHz, Tian's double injection through the feedback sources, each quantity the differential half of the two sides; the unity crossing is the root, found by bisection within the interval of the first fall through 0 dB, of the curve of gain through five points centred on the fall (the last point above 0 dB with two points before it and two after it, moved inwards at the ends of the sweep), and the phase is read on the curve through the same points
     - dc_gain_db (10 Hz), ugf_mhz, pm_deg, cm_error_mv
     - ugf_mhz and pm_deg when the loop has no crossing; pm_deg when the loop gain's phase at 10 Hz is 90 deg or more from 0, as in a block whose feedback is positive
   * - cmloop
     - AC at 3 points a decade from 10 Hz to 1 GHz, Tian's double injection between cmfb_out and cmfb_in (benches/cmprobe.sp), the unity crossing read as in the loop bench. The phase is read modulo 360 deg, within [-180, 180) at 100 kHz and within (-360, 0] at the crossing, because on an extracted block with the inputs held it can start near +180 or -180 deg at 10 Hz
     - dc_gain_db, ugf_mhz, pm_deg, cm_error_mv
     - pm_deg when abs(cm_error_mv) > 20, or when the loop gain's phase at 100 kHz is not between 0 and -180 deg
   * - cmheld
     - the cmloop probe without the fixture. DC sources hold each input at vdd/2 + shift and each output carries {cload} alone, as when sources drive the inputs. The differential path is open, and at 10 Hz it adds to the loop gain of an extracted block, so dc_gain_db there is not the CMFB's alone
     - dc_gain_db, ugf_mhz, pm_deg, cm_error_mv
     - as cmloop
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

tests/test_benches.py puts 3 mV in series with either input of the offset bench, without mismatch, and requires the bench to read it within 0.03 mV. The same file swaps the inputs of the supply bench at ss, -40 C and 1.14 V, so that the feedback is positive, and requires idd_ua withheld. That test is a listed miss (design review, case 105). Under the bench's steps of up to 1 us a swapped block can rest at its balance, where its supply current is read, so the supply bench does not tell a latched block from a working one. In the pytest run at 8cbb9ba the first test passes and the second still fails as listed.

Each bench without a binding row is held against a hand calculation or a second simulation at tt, 27 C and 1.2 V in tests/test_stretch_benches.py. The table gives what each test holds. In the pytest run at 8cbb9ba every test of the file passes but two listed misses, the model's swing (0.38 V against the bench's 0.60 V) and the model's settling time (37.6 ns against the bench's 29.3 ns, design review, case 112); the model is evaluated there without wiring, as the schematic has none.

.. list-table::
   :header-rows: 1

   * - bench
     - held against
     - tolerance
   * - noise
     - the model's noise at the block's point (each device of the input pair, sinks, correction devices and top sources, 4kT gamma gm and flicker, referred by the input device's gm), and the input pair's thermal noise alone as a floor
     - 15 %
   * - settle
     - slew_v_us against (I_tail / 2 + min(I_tail / 2, I_source)) / c_out with the model's currents and output capacitance; ts_ns against the model's settling time; ts_ns of a 40 mV step, which stays linear, against ln(1000) closed-loop time constants of the loop bench's unity-gain frequency
     - 20 %; 25 %; from half to all of it
   * - swing
     - each end of the range held as an operating point, with the gain of a 10 Hz injection there and the output common mode
     - 6 dB below gain_db within 0.5 dB; the common mode within 3 mV of cm_shift_mv
   * - cmrr
     - one finger of one input device widened from 2 to 3 um and no other mismatch, against the same sample with the feedback opened at 10 Hz by a 10\ :sup:`12` H choke, where Add = vod / vid and Acd = vod / vic are read directly
     - 0.5 dB

The same file holds the model's swing (allowed_swing) against the swing bench within 25 %, in a test marked as a listed miss.

tests/test_bench_resolution.py holds each bench's coarse sweep, ramp or time step against a finer run of the same deck at tt, 27 C and 1.2 V.

.. list-table::
   :header-rows: 1

   * - bench
     - held against
     - tolerance
   * - loop, cmloop
     - the same deck at 40 points a decade. tests/test_crossing_fit.py holds the CMFB probe against the hand calculation on a loop whose gain flattens past its crossing and on one whose phase starts near +180 deg at 10 Hz (0.3 % and 0.2 deg). The cmheld bench reads through the probe of cmloop (benches/cmprobe.sp) and has no resolution test of its own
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

A step applied through the feedback sources first divides between the input gates and the loads, and part of it reaches the outputs within the 0.1 ns edge, which is why the slew rate is taken from 1 ns after the step.

Results
-------

The block is the point of index 3 in the set at the limits of ``pamkit size --explore --points 3000000`` at 0f97665 (Sizing, section Pareto sets, where it is the fourth row of the set's tables), written to designs/ota.toml by ``make choose`` at bec88ba. That run found no point with every margin, so its set with the margins is empty, and it found 18 points that meet every row at its limit. Among the points of the set at the limits, the block has the greatest least part of its margins in the model, 0.44 (ugf). ``signoff run signoff/ota.toml --only spec -v -j 3`` at 8cbb9ba ran every bench on the schematic at tt, ss and ff, at -40, 27 and 125 C and at 1.14 and 1.26 V, and the offset bench on 30 mismatch samples at each corner and temperature, at each corner's own supply (1.2 V at tt, 1.14 V at ss, 1.26 V at ff). Every binding row is met at every point, and every run, offset samples included, gave its figures. A part of the margin of 1 meets the row with the margin of designs/ota-space.toml (3 dB, 5 %, 5 deg, 10 deg, 5 % and a quarter of the offset limit), and 0 meets it at its limit. The CMFB margin of 10 deg is applied to both CMFB rows, because the model's cmfb_pm is the loop with the inputs held (Sizing model, section Figures). Two rows miss their margin on the schematic, dc_gain (0.78 of it) and supply_current (0.65 of it). The model's worst figures are those of designs/ota.toml. The model has no phase margin for the CMFB loop in the fixture's unity feedback, and its supply current counts the reference twice, as the supply bench draws it.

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
     - 52.33 dB
     - ff, 125 C, 1.14 V
     - 0.78
     - 52.35 dB
     - ff, 125 C, 1.14 V
   * - ugf
     - at least 20 MHz
     - 24.24 MHz
     - ff, 125 C, 1.14 V
     - 4.24
     - 20.44 MHz
     - ss, 125 C, 1.14 V
   * - pm
     - at least 60 deg
     - 75.41 deg
     - ss, -40 C, 1.14 V
     - 3.08
     - 71.20 deg
     - ss, 125 C, 1.26 V
   * - cmfb_pm
     - at least 45 deg
     - 76.30 deg
     - ss, 125 C, 1.14 V
     - 3.13
     - none
     -
   * - cmfb_pm_held
     - at least 45 deg
     - 72.57 deg
     - ss, -40 C, 1.14 V
     - 2.76
     - 68.84 deg
     - ss, 27 C, 1.14 V
   * - supply_current
     - at most 150 uA
     - 145.11 uA
     - ff, 125 C, 1.26 V
     - 0.65
     - 144.05 uA
     - ff, 125 C, 1.26 V
   * - offset
     - -6 to 6 mV, mean and 3 sigma
     - 3.44 mV
     - ss, -40 C
     - 1.71
     - 4.41 mV (3 sigma)
     - ff, -40 C, 1.26 V

The supply bench read idd_ua at all 18 points, which it withholds unless the outputs end within 20 mV of vcm, and the currents it read are those of the working state, so the block started from a supply ramp at every point. Without mismatch the loop bench's output common mode lies from 10.51 mV below vcm (ss, 125 C, 1.14 V) to 10.85 mV above it (ff, -40 C, 1.26 V) over the 18 points. The CMFB loop's phase margin in the fixture's unity feedback (cmfb_pm) is 2.4 to 4.5 deg above that with the inputs held (cmfb_pm_held) at every point. The cmloop bench reads the CMFB loop gain at 10 Hz in the fixture as 25.61 dB at its least (ss, -40 C, 1.14 V), where the model's cmfb_gain reads 23.68 dB. Over the 270 offset samples the CMFB loop gain at 10 Hz is 22.9 dB at least and the differential loop gain 52.4 dB at least.

The same run ran the benches of the stretch rows on the schematic at each corner's own temperature and supply (tt at 27 C and 1.2 V, ss at 125 C and 1.14 V, ff at -40 C and 1.26 V), and the cmrr bench on 30 fixed-seed mismatch samples at tt. The stretch rows gate nothing. Noise, cmrr and settling are met, and the swing row misses at every corner. The model's column gives its worst figure over the corners and supplies (designs/ota.toml), and for the swing row its allowed_swing. The model has no CMRR. The area row is read on the layout and misses (Layout, section Block).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss
     - ff
     - model, worst
   * - noise
     - at most 20 nV/rtHz at 1 MHz
     - 14.78
     - 18.53
     - 12.03
     - 19.20 (ff, 125 C, 1.14 V)
   * - settling
     - at most 100 ns to 0.1 %
     - 29.3
     - 32.8
     - 27.7
     - 49.1 (ss, 125 C, 1.14 V)
   * - swing
     - at least 0.8 V peak to peak
     - 0.604 (missed)
     - 0.619 (missed)
     - 0.643 (missed)
     - 0.323 (ff, -40 C, 1.26 V)
   * - cmrr
     - at least 60 dB, every sample
     - 76.16 (sample 14), up to 116.20
     - not run
     - not run
     - none

Beside them the benches read a slew rate of 20.5, 19.4 and 21.7 V/us at tt, ss and ff, against the model's least of 16.3 V/us (ss, -40 C, 1.14 V), an integrated input noise of 67.0, 84.6 and 54.3 uV from 1 Hz to 20 MHz, and an output common mode that rises 69.8, 28.8 and 106.0 mV from rest at either end of the swing range. The swing is set by the CMFB's sense pairs. Once a native pair has steered most of its tail, the output common mode climbs and the gain falls, as case 20 of the plan's fourth review foresaw. The model's allowed_swing is four times the CMFB's linear range at 90 % steering, and its swing from the output devices' headroom alone is 0.796 V at its least (ff, 125 C, 1.14 V) (design review, case 55). Over the 30 cmrr samples the CMFB loop gain at 10 Hz is 31.3 dB at least and the differential gain 54.5 dB at least.

At the skewed corners sf and fs, at -40, 27 and 125 C and at 1.14 and 1.26 V, ``make crossings`` (benches/crossings.py) at 8cbb9ba ran the loop, cmloop, cmheld and supply benches on the schematic. Every binding row of the loop, cmloop and supply benches is met at all 12 points. The worst figures are dc_gain 50.92 dB (fs, 125 C, 1.14 V), ugf 23.46 MHz (fs, 125 C, 1.14 V), pm 75.10 deg (fs, -40 C, 1.14 V), cmfb_pm 76.26 deg (sf, 125 C, 1.14 V) and the supply current 148.30 uA at most (fs, 125 C, 1.26 V). At fs, -40 C and 1.26 V the outputs rest 20.13 mV above vcm in the cmheld bench, which therefore withholds its figure, while the loop and cmloop benches read 19.87 mV there and give theirs (design review, case 109). cmfb_pm_held is met at the other 11 points, 71.40 deg at its least (sf, -40 C, 1.14 V), and ``make crossings`` exits with an error for the withheld point. signoff judges none of these points (design review, section Corner crossings).

Two studies have not been run at this point. The range of input common mode over which the rows hold has not been measured, and the offset bench has not been run on more than its 30 samples a corner and temperature.

``signoff sim signoff/ota.toml BENCH --schematic`` prints each bench's figures at every point and leaves them in build/signoff/ota.sim.BENCH/spec/values.csv.

Extracted block
---------------

Once the block is listed with its layout (Layout), signoff simulates every bench on its RC extraction. signoff/ota.toml lists the block without its layout, because on its extraction the benches take longer than CI's 60 minutes on 2 cores (design review, case 79). The spec group alone took 1140 s on 5 cores in the run below. CI therefore judges the rows on the schematic. tests/test_extracted.py draws the block, extracts it with ``signoff extract`` and runs the loop bench at ss, 125 C and 1.26 V (pm_deg at least 60 deg) and the cmheld bench at ss, -40 and 27 C and 1.14 V (pm_deg at least 45 deg) on the extraction in pytest.

The extracted figures below come from a run outside CI, ``signoff run signoff/x_ota.toml --only spec -v -j 5`` at 8cbb9ba, in which signoff/x_ota.toml is signoff/ota.toml with the empty layout of the cell ota removed (a copy that is not committed). It extracted the block and ran every bench on the extraction at the same 18 points and 30 samples as the schematic run of section Results, whose figures form the schematic column. Every binding row is met at all 18 points, and every run on the extraction, the offset and cmrr samples included, gave its figures. Each difference below is between the two worst figures, which need not lie at the same point.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - schematic, worst
     - extracted, worst
     - where (extracted)
     - difference
   * - dc_gain
     - at least 50 dB
     - 52.33 dB
     - 52.16 dB
     - ff, 125 C, 1.14 V
     - -0.17 dB
   * - ugf
     - at least 20 MHz
     - 24.24 MHz
     - 21.10 MHz
     - ss, 125 C, 1.14 V
     - -12.9 %
   * - pm
     - at least 60 deg
     - 75.41 deg
     - 72.59 deg
     - ss, -40 C, 1.26 V
     - -2.82 deg
   * - cmfb_pm
     - at least 45 deg
     - 76.30 deg
     - 76.41 deg
     - ss, 125 C, 1.14 V
     - +0.10 deg
   * - cmfb_pm_held
     - at least 45 deg
     - 72.57 deg
     - 70.84 deg
     - ss, -40 C, 1.14 V
     - -1.73 deg
   * - supply_current
     - at most 150 uA
     - 145.11 uA
     - 144.92 uA
     - ff, 125 C, 1.26 V
     - -0.20 uA
   * - offset
     - -6 to 6 mV, mean and 3 sigma
     - 3.44 mV
     - -4.87 mV
     - ff, -40 C
     - +1.43 mV in magnitude
   * - noise (stretch)
     - at most 20 nV/rtHz
     - 18.53
     - 18.63
     - ss
     - +0.10
   * - cmrr (stretch)
     - at least 60 dB
     - 76.16 dB
     - 75.12 dB
     - tt, sample 11
     - -1.03 dB
   * - settling (stretch)
     - at most 100 ns
     - 32.83 ns
     - 42.25 ns
     - ss
     - +9.41 ns
   * - swing (stretch)
     - at least 0.8 V
     - 0.604 V
     - 0.584 V, missed
     - ss
     - -0.020 V
   * - area (stretch)
     - at most 5000 um2
     - not read
     - 101530 um2, missed
     - bounding box of ota
     -

Both CMFB rows and the pm row hold on the extraction at all 18 points. The held CMFB loop (cmfb_pm_held) reads 70.84 deg at its least, and the loop in the fixture's unity feedback (cmfb_pm) lies 4.5 to 6.8 deg above it at every point. The layout's wiring costs the differential loop 12.9 % of its unity-gain frequency between the two worst figures, and the ugf row holds by 5.5 % at ss, 125 C and 1.14 V, just past its 5 % margin. The wiring that the extraction puts on the nodes of the two loops is given in Layout, section Block. Without mismatch the loop bench's output common mode on the extraction lies from 7.95 mV below vcm (ss, 125 C, 1.14 V) to 13.65 mV above it (ff, -40 C, 1.26 V) over the 18 points, and over the 270 offset samples the CMFB loop gain at 10 Hz is 23.1 dB at least and the differential loop gain 52.2 dB at least. The settle bench reads a slew rate of 17.6, 16.5 and 18.5 V/us on the extraction at tt, ss and ff.
