Sizing model
============

pamkit/sizing/model.py holds the half-circuit model of the fully differential folded cascode with its CMFB and its bias. It sizes a design point from the lengths and gm/ID of seven drawn devices, the length of the CMFB's NMOS devices, a supply current (125 to 145 uA, log-uniform), the current of each cascode branch as a fraction of one input device's (from 0.25 to 1) and the choice of the input pair's well, and it evaluates the point on any corner table and at any supply with its widths held. Every device is a whole number of 2 um fingers, and every device of a matched set (input pair, sinks, correction devices, top sources, native pairs and sense tails) a multiple of four, rounded up where the sizing sets it and kept to multiples of four where the centring trims it, because the common-centroid pair draws units of two fingers in two rows. Every VGS comes from the VGS lookup of Lookup at the device's own VDS and VSB. A point that every corner keeps is last checked against the layout generators' own refusals (fingers, rows, tap distance and a row no longer than 600 um, ``primitives.fits``), so that no kept point is refused by the layout. All arithmetic is on arrays of design points.

Circuit
-------

The input pair is PMOS with its tail source on vdd. Each side folds into an NMOS sink and an NMOS correction device in parallel, and an NMOS bottom cascode, a PMOS top cascode and a PMOS top source complete the branch to the output. The CMFB is a pair of native differential pairs, one comparing each output with vcm. Their vcm-side drains join at node Y, which a PMOS source feeds and a PMOS cascode leaves into an NMOS diode. The diode's gate is cmfb_out, and it drives the gates of the correction devices through cmfb_in. When the outputs rise, the vcm-side devices carry less, more of the source's current reaches the diode, and the correction devices pull the folding nodes down. The output-side drains of the native pairs go to vdd.

An earlier form, with the native pairs loaded by PMOS diodes that drive the top sources, was dropped because the diode's VSG of 0.7 V at ss and -40 C puts its drain below vcm at 1.14 V (design review, case 18).

.. list-table::
   :header-rows: 1
   :widths: 18 16 8 58

   * - role
     - device
     - count
     - sizing
   * - input
     - pfet_01v8_lvt
     - 2
     - drawn; half the tail current
   * - tail
     - pfet_01v8_lvt
     - 1
     - drawn; mirrored from tail_replica
   * - sink
     - nfet_01v8_lvt
     - 2
     - drawn; 1 - correction of the input current plus the branch current, mirrored from sink_replica
   * - correction
     - nfet_01v8_lvt
     - 2
     - drawn length (0.35, 0.5 or 0.75 um); at no more than the sinks' current per square; with cmfb_diode, the finger ratio nearest to correction_mirror (2, and within a factor of 2 of it) that centres the CMFB, with the fewest fingers
   * - bottom, top
     - nfet, pfet_01v8_lvt
     - 2 + 2
     - drawn, the bottom cascode at 0.5, 0.75 or 1 um; the branch current
   * - source
     - pfet_01v8_lvt
     - 2
     - drawn; the branch current, a drawn fraction of one input device's current, mirrored from source_replica
   * - sense
     - nfet_03v3_nvt
     - 4
     - drawn; half the tail current of its CMFB pair, and at least the area that gives a threshold sigma of sense_sigma (2.5 mV)
   * - sense_tail
     - nfet_01v8_lvt
     - 2
     - sink length and density; cmfb_ratio times one input device's current
   * - cmfb_source, cmfb_cascode, cmfb_diode
     - pfet, pfet, nfet
     - 1 + 1 + 1
     - the lengths and densities of source and top, and the length of correction; the CMFB source is drawn over the four rows that the generator allows (``model.SPREAD``), so that node Y's trunks are short
   * - sink_replica, bottom_replica
     - nfet_01v8_lvt
     - 1 + 1
     - the reference current; the sink's drain voltage is copied by the bottom replica on VB3
   * - tail_replica, source_replica
     - pfet_01v8_lvt
     - 1 + 1
     - diodes fed by NMOS legs of the reference
   * - bottom_bias, top_bias
     - nfet, pfet_01v8_lvt
     - 1 + 1
     - diodes that make VB3 and VB4; the length, fingers and series stack (1 to 8 fingers, at 2 um and longer) that come nearest to the gate voltage the cascode needs
   * - leg_tail, leg_source, leg_cascode, leg_bottom
     - nfet, nfet, nfet, pfet
     - 4
     - mirror legs of the reference into the four diodes in whole fingers of its replica. The legs into the tail and source replicas carry family_leg_ratio (2) of the reference, so that the replicas have the area to match, and the legs into the VB4 and VB3 diodes carry leg_ratio (0.5)
   * - bottom_decap
     - nfet_01v8_lvt
     - 1
     - gate capacitor from VB3 to vss, with drain, source and body on vss; the tables' longest length (4 um) and the fewest fingers that give bottom_decap (1 pF) at the VB3 that the design corner wants

A stack of n fingers in series with joined gates is taken as one device of 1/n of the width at the table length, which holds for the long lengths it is used at (design review, case 23, gives the error).

VB3, the bottom cascodes' gate, comes from one diode stack at the leg current, so its impedance is tens of kOhm, and the gate capacitance of the bottom cascodes carries the common mode of the folding nodes onto it. The gate capacitor bottom_decap holds VB3 near the CMFB loop's crossing, where the model takes every bias as held. Its capacitance per finger is read from the table of nfet_01v8_lvt (cgg) at the design corner, at the gate voltage that the VB3 diode is sized for and at the tables' least VDS, 50 mV, since the capacitor has no VDS of its own. It carries no current, so it has no saturation check, and it enters no figure but the area.

Currents
--------

A mirror copies its family's gate voltage at its own drain voltage, so its current is not the reference times its ratio of fingers. The model copies every mirror this way at every corner and supply: the sink replica's gate for the sinks, the sense tails and the NMOS legs, and the tail and source replicas' gates, each at the current of its leg, for the PMOS devices. The rest follows: each input device carries half the tail, the cascodes the top source's current, the correction devices what the input device and the top source bring to the folding node less what the sink takes, and the CMFB diode its current at the correction devices' gate voltage. The node voltages depend on the currents and the copies on the node voltages, so the model makes seven passes, each moving the currents 0.6 of the way to their copies (a tail near the edge of saturation copies a current that swings with its own drain voltage, and undamped passes alternate). A point where one more pass would move a main current or the CMFB diode's by more than 0.3 % fails the check "mirror copies settle". Every figure, small-signal ones included, uses the settled currents.

The sizing first sets each mirror to the reference current times a ratio of whole fingers. It then centres the design at tt, 27 C and the middle supply (1.2 V): it trims the fingers of the tail, the sinks, the sense tails and the top sources so that their copied currents meet their targets, gives the CMFB source the sense tails' current plus the diode's, less the natives' output-conductance lift, and picks the CMFB diode and correction fingers so that the diode carries just that. The ratio of correction to diode fingers stays within a factor of 2 of correction_mirror (2), and of the ratios that come within 0.2 % of the nearest, the one with the fewest diode fingers is taken, because the gates of the diode and the correction devices load the CMFB diode node. The correction devices share the sinks' drain voltage, so they keep at least the fingers that hold them to the sinks' current per square (current times length over fingers), which is the inversion level that sets VDSAT. At a shorter length than the sinks' this allows fewer fingers than the sinks' current per finger would. The first sizing of the diode and correction fingers, before the centring, follows the same rule. The output common mode then sits at vcm at that corner to within the finger steps (tests/test_sizing.py, test_centred_design_sits_at_vcm_at_the_middle_supply: 90 % of the kept points within 2 mV).

Node voltages
-------------

The nodes are set at the lowest supply, VDD = 1.14 V, with the output common mode at VDD/2 and the point's input common mode, drawn uniformly over the range of the design space (0 to 0.6 V at 1.14 V). A point whose input common mode leaves the tail less than its VDSAT plus the saturation margin at the design corner fails the design check ``tail headroom``, so the points that stay span the range where the tail keeps its headroom at 1.14 V. The chosen point's value goes into designs/ota.toml, and every bench takes its fixture's shift from it (Block, section Benches). At the design corner (tt, 27 C) the sink gets VDSAT plus 50 mV, the top source gets VDSAT plus 50 mV below vdd, the cascodes take the rest, and the input pair's source sits at the input common mode plus its VSG. Each point is then evaluated at every corner table and at both supplies of the design space, 1.14 and 1.26 V, with the output common mode at VDD/2 and the input common mode the same step below it as at 1.14 V, because the benches set it by a series source from the outputs. The bias diodes' gate voltages follow from their copied currents, and the folding node, the top node and the tail node from them. A node is held inside the tables' VDS range while the nodes settle, so a device with no room ends on the edge of the range and fails its saturation check. The natives' common source may rise above vcm up to their own drain, because at 0.5 um a native's VGS at its current is negative (down to -0.25 V at tt and 27 C). Every device that carries current, CMFB and bias included, must keep VDS at least VDSAT plus saturation_check (25 mV) at every corner and supply. The correction devices must carry a positive current, and the CMFB source's surplus over the diode must lie between zero and the two sense tails' current. Without mismatch the output common mode must lie within 20 mV of vcm (cm_error), as the loop, cmloop and supply benches require at rest, and the CMFB loop's gain at 10 Hz in the fixture's unity feedback must be at least 20 dB (cmfb_gain), which is how the offset bench tells a working sample under mismatch. The error adds the natives' output conductance times the difference between their output-side drains on vdd and their vcm-side drains on node Y. The spread of the common mode over mismatch (cm_spread) is a figure of each point and bounds nothing, because a sample whose CMFB still has its gain works however far its common mode has moved.

The exploration sizes every drawn point at the design corner and drops the points that the sizing cannot complete. It then takes the pairs of corner and supply in a fixed order, and a point reaches a pair only when every earlier pair has kept it. The four pairs that reject the most go first: ff, 125 C and 1.14 V, then ss, -40 C and 1.14 V, ss, 125 C and 1.14 V, and ff, 125 C and 1.26 V (Sizing, section Rejections); the other pairs follow in the order of the table, and each point's figures are kept in that order whatever the order of evaluation. At each pair the currents and nodes are settled first, and each device's VGS and VDSAT are looked up at its settled bias. The saturation checks need nothing more, so they are made first, and the small-signal lookups, the figures and the other checks are taken only for the points at which every device is in saturation. The layout checks are made last, on the points that every pair keeps. A rejected point is counted under the first check it fails in this order, and at each pair in the order of the checks that ``model.evaluate`` returns. tests/test_sizing.py holds the rejection counts, the sizes and the figures at every pair of a fixed draw of 600 points (seed 11) to those of tests/cases/kept_points.json, written by tests/cases/kept_points.py, within a relative 1e-9.

Figures
-------

The model carries the drawn block's wiring on five nodes, as [wiring] of designs/ota-space.toml gives it. Each folding node carries 589 fF, each output 370 fF beside cload, each top source's drain 476 fF, node Y 296 fF and the CMFB diode node with the correction gates 171 fF. These are the capacitors of the RC extraction of the block as drawn at 3ee5555 (``signoff run`` with the block listed with its layout, ``--only pex``) summed by net, with cmfb_out and cmfb_in taken as one node less their coupling. The same values hold for every point and are not scaled with a point's devices or rows, so they describe only blocks near the one they were taken from. For that reason the generator refuses a row longer than 600 um (pamkit/layout/array.py), since the longest row of that block is 545 um, and the layout checks reject a point with such a row. With the wiring in the model, the margin of the unity-gain frequency is 5 % ([margins] of designs/ota-space.toml).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - model
   * - dc_gain, ugf, pm
     - gm1 times the transfer from a current into the folding node to the output, solved by SymPy from the nodes F, P and OUT with their capacitances, the wiring included; unity feedback, so the loop gain is the half-circuit gain. The phase is unwrapped over four decades below the crossing
   * - output load
     - cload (2 pF), the output's wiring, the drain capacitances of both cascodes, the gate capacitance of the input device on the opposite side and the gate capacitance of one native device
   * - cmfb_ugf, cmfb_pm
     - the CMFB loop broken at the correction gates with the inputs held, as DC sources hold them in the cmheld bench: the native gm, the node Y, the diode node and the transfer from the folding node to the output, each output loaded as above less the input device's gate capacitance. The row cmfb_pm_held is this loop. The loop in the fixture's unity feedback (row cmfb_pm), whose outputs also carry the input gates, has a gain figure (cmfb_gain) but no phase margin of its own in the model
   * - fold_pole
     - (gm + gmb) of the bottom cascode over the folding node's capacitance
   * - swing
     - four times the smaller room between the output common mode and the saturation edge of either cascode
   * - noise
     - input-referred density at 1 MHz from gamma and kf of the input, sink, correction and top source devices; it never rejects a point
   * - offset
     - three times the input-referred sigma of the threshold mismatch of the input, sink, correction and top source pairs, each pair with sqrt(2) times the kit's matching constant over sqrt(W L)
   * - cmfb_gain
     - the magnitude at 10 Hz of the CMFB loop in the fixture's unity feedback, broken at the gates of the correction devices, as the offset bench reads it: the held loop's gain over 1 + (gds / 2) Z, with gds the tail's output conductance and Z the transimpedance from a current into the folding node to the output. The inputs follow the outputs' common mode, the tail's source follows the inputs, and the tail's output conductance takes half of its change of current from each folding node, a second loop beside the CMFB's. The rule cmfb_gain holds it at 20 dB and more, with a margin of 6 dB
   * - cm_sigma, cm_spread
     - the sigma of the output common mode from the threshold mismatch of the natives, the sense tails, the CMFB source, cascode and diode, the correction devices, the tail, sink and top-source mirrors and their replicas and legs, each through its first-order effect on the CMFB's balance; cm_spread is the error plus three sigma
   * - supply_current
     - tail, both top sources, the CMFB source and the output-side native current, the four legs, all as copied at the corner, and the reference twice, as the supply bench draws it (ibias, and the diode of the mirror that makes it)
   * - area
     - the finger rows of every role with a dummy at each end, the gate capacitor's included, times area_overhead (3)
   * - noise_share_input, noise_share_sink, noise_share_correction, noise_share_source
     - each pair's part of the noise power at 1 MHz; over the corners the input pair's least part and the others' greatest is kept
   * - cmfb_range
     - the output excursion from vcm, single-ended, at which one native pair steers 0.9 of its tail current to one side
   * - allowed_swing
     - the lesser of swing and four times cmfb_range
   * - slew_rate
     - the differential slew rate, (I_tail / 2 + min(I_tail / 2, I_source)) / c_out
   * - settling
     - the slewing time of a 0.4 V differential step in unity feedback plus the time the linear part takes to reach 0.1 % of the step

The matching constants are read from the kit's model library (libs.tech/combined, the one that the tables and signoff use): 5.456 mV um for nfet_01v8_lvt, 10.89 mV um for pfet_01v8_lvt and 9.07 mV um for nfet_03v3_nvt at a 2 um finger, whose threshold term grows at narrow widths. The reader checks that each device's threshold term scales as one over sqrt(l w). Current-factor mismatch is not in the kit's models, so it is in neither figure.

Stretch figures
---------------

The stretch rows of signoff/ota.limits.toml reject no point. The model gives a figure for each of them but the CMRR, and the exploration keeps each figure's worst over the corners and supplies. The exploration's report gives them in a second table for each Pareto set.

The input-referred noise density at 1 MHz is the sum over the input, sink, correction and top-source pairs of 2 (4 k T gamma gm + kf gm\ :sup:`2` / (W f)) / gm1\ :sup:`2`, with gamma and kf read at each device's VGS and VDS, and a pair's share is its term over that sum. The tail, the CMFB and the bias reach both sides alike and leave the differential output. The cascodes are left out, because the node below each one degenerates its source: its channel noise reaches the output divided by 1 + (gm + gmb + gds) Z, where Z is the impedance of the folding node or of node P. tests/test_sizing_stretch.py holds the cascodes to less than 1 % of the output noise at 1 MHz on the chosen point's schematic (section Proof).

The CMFB's linear range (cmfb_range) is the excursion of one output from vcm at which its native pair steers 0.9 of its tail current, so that one device carries 0.95 of the current and the other 0.05. The vcm-side device has its gate on vcm and its drain on node Y, and its VGS at its share of the tail, from the native's table at its own VDS and VSB, sets the common source (12 passes from the balanced source). The output-side device, drain on vdd, then gives the output's gate voltage at its share. Node Y and the sense tail's current are held at their balanced values, because the vcm-side currents of the two pairs keep their sum when the outputs move apart. The excursion is found for a rising and for a falling output, and the smaller one is kept. A vcm-side device whose source rises to node Y is held on the edge of the tables' VDS range, as in the node voltages. Past this range the natives' gm, and with it the CMFB loop gain, falls towards zero. Each output of a fully differential stage moves by a quarter of the peak-to-peak differential swing, so the natives allow a swing of 4 cmfb_range, and allowed_swing is the lesser of this and the headroom figure swing.

In a large step the input device of one side takes the whole tail. The output of the other side falls with half the tail current, and the rising output rises with the lesser of half the tail and the top source's current, because its bottom cascode turns off once the input device brings the whole tail to its folding node. The falling output's bottom cascode carries the input current and the branch current that its sink draws, less the branch current that its top source gives, so it falls with half the tail. The differential output moves with the sum of the two rates, however the CMFB shares it between the outputs, and with the settled currents and the output load of the loop gain the differential slew rate is::

    slew_rate = (I_tail / 2 + min(I_tail / 2, I_source)) / c_out

Slewing ends where the linear rate, omega_c e with omega_c = 2 pi ugf, meets the slew rate, at the differential error e_L = slew_rate / omega_c. A step V = 0.4 V therefore slews for (V - e_L) / slew_rate, and its linear part starts from e_0 = min(V, e_L) falling at omega_c e_0. The loop is taken as the two-pole loop omega_u / (s (1 + s / omega_2)) with the model's crossing omega_c and phase margin phi, so omega_2 = omega_c tan(phi) and omega_u omega_2 = omega_c\ :sup:`2` / cos(phi). In unity feedback the error is then::

    e(t) = e_0 exp(-sigma t) (cosh(beta t) + (sigma - omega_c) sinh(beta t) / beta),  sigma = omega_2 / 2,  beta\ :sup:`2` = sigma\ :sup:`2` - omega_u omega_2

The poles are real for phi of 76.3 deg and more, and e(t) is then used as it stands. Complex poles are bounded by e_0 exp(-sigma t) (1 + abs(sigma - omega_c) min(t, 1 / abs(beta))), which stays finite as the poles meet. settling is the slewing time plus the time at which e(t), or its bound, falls to 0.1 % of V (40 bisections). A phase margin of 90 deg or more is taken as one pole at omega_c, so that a step without slewing settles in ln(1000) / omega_c. With real poles the time is exact for the two-pole loop. With complex poles the bound follows the envelope of the ringing, so it is late where the exact error's last overshoot stays just inside the band: over margins from 20 to 90 deg and end errors from 0.001 to 0.01 of e_0, the linear part came out up to 66 % longer than the exact one (at a margin of 72 deg) and never shorter.

Limits of the model
-------------------

* The tail and top sources copy plain PMOS diodes whose VSD is their VSG, while the tail sits at the input common mode plus the input device's VSG below vdd. The copy moves the correction current over the corners and supplies, which moves the output common mode and the CMFB diode's pole (design review, cases 19 and 26).
* Mismatch enters the offset and the common-mode spread, but not the range of the correction (case 19).
* A series stack is taken as one device of 1/n of the width (case 23).
* The common-mode input of the input pair enters only cmfb_gain, through the tail's output conductance. It, the poles of the native pairs' common sources and the well capacitance of the input pair are left out of both loops' crossings.
* Every bias node is taken as held in both loops. VB3 is held near the CMFB loop's crossing by the gate capacitor, and the capacitor itself enters no figure but the area.
* The CMFB phase margin is that of the loop with the inputs held (row cmfb_pm_held). The loop in the fixture's unity feedback (row cmfb_pm) has a gain figure at 10 Hz (cmfb_gain) but still no phase margin figure. On the schematic and on the extraction of the block its phase margin is the larger of the two at every point run (Block, sections Results and Extracted block).
* The wiring is that of the block drawn at 3ee5555 for every point, not scaled with the devices or the rows (design review, case 108). Summed the same way at 8cbb9ba, the extraction puts 508 and 512 fF on the folding nodes against the model's 589 fF, 290 fF on each top drain against 476 fF and 215 fF on the CMFB diode node against 171 fF. These sums are those of Magic's RC netlist, and the netlist that the benches simulate carries 0.5 to 0.6 of them on these nodes (Layout, section Block).
* The model has no skewed corner (sf, fs), where the cmheld bench withholds its figure at fs, -40 C and 1.26 V (design review, case 109).
* allowed_swing takes the natives' linear range as a bound of the output swing. The swing row of the specification is read from the differential gain, which the natives do not carry, so the row's figure and allowed_swing need not agree.
* The slew rate holds the output common mode, and the slewing ends at a sharp edge. The input pair's own nonlinearity and the recovery of a folding node whose cascode has turned off are left out.

The result of the exploration is in Sizing. The unity-gain frequency is worst at ff or ss and 125 C, where the input pair's gm/ID at its held current density is lowest, and the supply current at ff, 125 C and 1.26 V.

Explorations
------------

The exploration in Sizing is the run of ``pamkit size --explore --points 3000000`` at 0f97665, the last row of the table below, and the block is the point of index 3 in its set at the limits, since its set with the margins is empty (Block, section Results). The table holds every full run of the exploration, each with the model and the design space of its commit, at 10^6 points and the seed of the design space unless the row gives 3 million points. The pages of the earlier runs are in the history of the Sizing page, except those of c5441f1 and 8cd3c74, which the next run wrote over before they were committed. No page of the runs at 2662e9f and 09153b0 was committed, so their counts are not given.

.. list-table::
   :header-rows: 1
   :widths: 12 48 14 14 12

   * - commit
     - change
     - points at the limits
     - with the margins
     - Pareto set at the limits
   * - 732f75f
     - mirrors at their ratios of fingers, 1.14 V only
     - 12
     - 0
     - 7
   * - f232d4b
     - every mirror copied at its own VDS for the CMFB balance
     - 0
     - 0
     - 0
   * - c5441f1
     - every figure at the settled copies, both supplies, centring, CMFB NMOS length drawn
     - 169
     - 0
     - 38
   * - 8cd3c74
     - input lengths 0.5 to 1 um, CMFB pairs at 0.2 of an input device's current
     - 299
     - 0
     - 46
   * - 06ea706
     - common-mode sigma in the common-mode check, natives sized for 2.5 mV, tail and source legs at twice the reference
     - 10
     - 0
     - 9
   * - 77bb8fb
     - the common-mode sigma's weights with the CMFB diode's pull on node Y
     - 3
     - 0
     - 3
   * - 83ca944
     - input lengths 0.5 and 0.75 um, sinks 3 and 4 um, tail and top sources 2 to 4 um; points that meet every row with a part of each margin counted
     - 21
     - 0
     - 8
   * - 7d08f2f
     - branch current drawn from 0.25 to 1 of an input device's, input common mode drawn from 0 to 0.6 V, the working-state rule in place of the common-mode spread, 10 % of UGF, matched sets in multiples of four fingers, the layout limits, the natives' source free to rise above vcm; 195 s on 4 worker processes
     - 405
     - 15
     - 70 (9 with the margins)
   * - adab7be
     - the CMFB loop taken with the inputs held, the correction devices at the sinks' current per square with the fewest fingers, correction lengths 0.35, 0.5 and 0.75 um, the gate capacitor on VB3; 206 s
     - 237
     - 4
     - 40 (4 with the margins)
   * - 2662e9f
     - the drawn block's wiring on the folding nodes, the outputs, the top drains, node Y and the CMFB diode node, correction devices at twice the CMFB diode's fingers; the ugf row held the fewest kept points, 59 of 16449
     - not given
     - 0
     - not given
   * - 166c123
     - supply current drawn up to 145 uA; 288 s
     - 16
     - 0
     - 9
   * - d7b3cbb
     - ugf margin 5 % in place of 10 %, since the model carries the wiring; 255 s
     - 16
     - 0
     - 9
   * - 7ee44f6
     - cmfb_gain taken as the CMFB loop's gain in the fixture's unity feedback; 349 s
     - 6
     - 0
     - 4
   * - 8e03b88
     - the model of 7ee44f6, 3 million points; 544 s
     - 26
     - 0
     - 11
   * - 09153b0
     - bottom cascode drawn at 0.5, 0.75 and 1 um only, 3 million points
     - not given
     - not given
     - not given
   * - 0f97665
     - the supply current with the reference counted twice, rows of at most 600 um, 3 million points; 536 s
     - 18
     - 0
     - 10

Proof
-----

tests/test_sizing.py compares, at the fastest point of a fixed small draw, the model's DC gain with a Norton hand calculation from the looked-up conductances (within 0.01 dB), its unity-gain frequency with the current that the bottom cascode passes over 2 pi times the output load (within 10 %) and its offset sigma with a sum written out from the matching constants in the model file (within 1e-6). The same file holds a point just past each saturation limit and the common-mode limit, the worst over corners with unequal values in both orders, and the refusal of a missing or garbled table, design space and limits file. It also checks that a mirror copied at its replica's own drain voltage carries the reference times its ratio of fingers (a hand calculation), that the settled currents do not move on another pass at three corners, that unsettled copies fail, that the design is centred, that a draw split over worker processes gives the same result, and that the common mode moves as the common-mode sigma's weights say when one copied current is moved and the model settles. tests/test_model_agreement.py runs the loop bench on the schematic of the chosen point (designs/ota.toml) at tt and 27 C at both supplies and holds the model's DC gain within 1 dB and its unity-gain frequency within 10 % of ngspice's. The model is evaluated there without wiring, as the schematic has none. The test passes at the point of 8cbb9ba in the pytest run there (it failed at an earlier point, design review, case 106). The same file holds the model's CMFB loop gain at 10 Hz in the fixture within 4 dB of the cmloop bench's at ss, -40 C and 1.14 V, which it also passes. The same file holds the model's cmfb_gain within 4 dB of the cmloop bench's loop gain at 10 Hz at ss, -40 C and 1.14 V, the coldest and slowest point, where the gain is least. For the present point designs/ota.toml gives 23.68 dB there, with the wiring, against the bench's 25.61 dB on the schematic (``signoff run --only spec`` at 8cbb9ba). tests/test_sizing_copies.py runs ngspice on the sink and tail mirrors of one kept point, with the model's node voltages held by sources, and finds the model's copied currents within 0.2 % (at that point the tail's copy at its replica's drain voltage differs by more than twice that).

For the stretch figures, tests/test_sizing.py checks on every kept point of the small draw that each figure is finite, that the noise shares sum to one and that allowed_swing is the lesser of its two bounds. At one kept point it compares the input pair's share with a hand calculation from the noise factors, and puts the found CMFB excursion back on the natives' gates, solving the common source on the forward ID lookup: one direction then steers 0.95 of the tail to within 0.001 and the other no more. At one point with complex poles and one with real poles it compares the slew rate with the looked-up tail and top-source currents over c_out and the settling time with a scalar calculation of its formula (both within 1e-6), and checks that the exact two-pole error stays within 0.1 % past the settling time. A test with every CMFB range and decay time made NaN finds the same checks.

tests/test_sizing_stretch.py runs ngspice at the first kept point of the draw of tests/test_sizing_copies.py (400 points, seed 11, tt, 27 C and 1.14 V) and on the schematic of the chosen point at the same corner, one run folder each. The slew-rate and settling test is marked as a listed miss (design review, case 53). The table gives what each comparison requires. The file passes in the pytest run at 8cbb9ba, but for its listed miss of the settling transient's window.

.. list-table::
   :header-rows: 1
   :widths: 34 44 22

   * - comparison
     - ngspice deck
     - required
   * - cmfb_range (mV), kept point
     - DC sweep of one native pair, tail current, vcm and node Y held
     - within 3 %
   * - noise (nV/rtHz), kept point
     - .noise of one half's input, sink, correction and top-source fingers, every gate and drain held
     - within 10 %
   * - noise (nV/rtHz), chosen point
     - .noise of the schematic in the loop bench's unity feedback
     - within 10 %
   * - slew_rate (V/us), chosen point
     - transient of a 0.4 V differential step, between a quarter and a half of the step
     - within 15 %
   * - settling (ns), chosen point
     - the same transient, to 0.1 % of the step
     - within 25 %

Both .noise runs also hold each pair's share within 0.05 of the model's, and the schematic's run holds the cascodes to less than 1 % of the output noise.
