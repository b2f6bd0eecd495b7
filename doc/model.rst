Sizing model
============

pamkit/sizing/model.py holds the half-circuit model of the fully differential folded cascode with its CMFB and its bias. It sizes a design point from the lengths and gm/ID of seven drawn devices, the length of the CMFB's NMOS devices, a supply current, the current of each cascode branch as a fraction of one input device's (from 0.25 to 1) and the choice of the input pair's well, and it evaluates the point on any corner table and at any supply with its widths held. Every device is a whole number of 2 um fingers, and every device of a matched set (input pair, sinks, correction devices, top sources, native pairs and sense tails) a multiple of four, rounded up where the sizing sets it and kept to multiples of four where the centring trims it, because the common-centroid pair draws units of two fingers in two rows. Every VGS comes from the VGS lookup of doc/lookup.rst at the device's own VDS and VSB. A point that every corner keeps is last checked against the layout generators' own refusals (fingers, rows and tap distance, ``primitives.fits``), so that no kept point is refused by the layout. All arithmetic is on arrays of design points.

Circuit
-------

The input pair is PMOS with its tail source on vdd. Each side folds into an NMOS sink and an NMOS correction device in parallel, and an NMOS bottom cascode, a PMOS top cascode and a PMOS top source complete the branch to the output. The CMFB is a pair of native differential pairs, one comparing each output with vcm. Their vcm-side drains join at node Y, which a PMOS source feeds and a PMOS cascode leaves into an NMOS diode. The diode's gate is cmfb_out, and it drives the gates of the correction devices through cmfb_in. When the outputs rise, the vcm-side devices carry less, more of the source's current reaches the diode, and the correction devices pull the folding nodes down. The output-side drains of the native pairs go to vdd.

An earlier form, with the native pairs loaded by PMOS diodes that drive the top sources, was dropped because the diode's VSG of 0.7 V at ss and -40 C puts its drain below vcm at 1.14 V (see doc/design_review.rst, case 18).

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
     - drawn length (0.5 to 1 um); with cmfb_diode, the finger ratio nearest to correction_mirror (within a factor of 2) that centres the CMFB
   * - bottom, top
     - nfet, pfet_01v8_lvt
     - 2 + 2
     - drawn; the branch current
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
     - the lengths and densities of source and top, and the length of correction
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

A stack of n fingers in series with joined gates is taken as one device of 1/n of the width at the table length, which holds for the long lengths it is used at (design review, case 23, gives the error).

Currents
--------

A mirror copies its family's gate voltage at its own drain voltage, so its current is not the reference times its ratio of fingers. The model copies every mirror this way at every corner and supply: the sink replica's gate for the sinks, the sense tails and the NMOS legs, and the tail and source replicas' gates, each at the current of its leg, for the PMOS devices. The rest follows: each input device carries half the tail, the cascodes the top source's current, the correction devices what the input device and the top source bring to the folding node less what the sink takes, and the CMFB diode its current at the correction devices' gate voltage. The node voltages depend on the currents and the copies on the node voltages, so the model makes seven passes, each moving the currents 0.6 of the way to their copies (a tail near the edge of saturation copies a current that swings with its own drain voltage, and undamped passes alternate). A point where one more pass would move a main current or the CMFB diode's by more than 0.3 % fails the check "mirror copies settle". Every figure, small-signal ones included, uses the settled currents.

The sizing first sets each mirror to the reference current times a ratio of whole fingers. It then centres the design at tt, 27 C and the middle supply (1.2 V): it trims the fingers of the tail, the sinks, the sense tails and the top sources so that their copied currents meet their targets, gives the CMFB source the sense tails' current plus the diode's, less the natives' output-conductance lift, and picks the CMFB diode and correction fingers so that the diode carries just that. The output common mode then sits at vcm at that corner to within the finger steps (tests/test_sizing.py, test_centred_design_sits_at_vcm_at_the_middle_supply: 90 % of the kept points within 2 mV).

Node voltages
-------------

The nodes are set at the lowest supply, VDD = 1.14 V, with the output common mode at VDD/2 and the input common mode of the design space. At the design corner (tt, 27 C) the sink gets VDSAT plus 50 mV, the top source gets VDSAT plus 50 mV below vdd, the cascodes take the rest, and the input pair's source sits at the input common mode plus its VSG. Each point is then evaluated at every corner table and at both supplies of the design space, 1.14 and 1.26 V, with the output common mode at VDD/2 and the input common mode the same step below it as at 1.14 V, because the benches set it by a series source from the outputs. The bias diodes' gate voltages follow from their copied currents, and the folding node, the top node and the tail node from them. A node is held inside the tables' VDS range while the nodes settle, so a device with no room ends on the edge of the range and fails its saturation check. Every device, CMFB and bias included, must keep VDS at least VDSAT plus saturation_check (25 mV) at every corner and supply. The correction devices must carry a positive current, and the CMFB source's surplus over the diode must lie between zero and the two sense tails' current. Without mismatch the output common mode must lie within 20 mV of vcm (cm_error), as the loop, cmloop and supply benches require at rest, and the CMFB loop gain at 10 Hz must be at least 20 dB (cmfb_gain), which is how the offset bench tells a working sample under mismatch. The error adds the natives' output conductance times the difference between their output-side drains on vdd and their vcm-side drains on node Y. The spread of the common mode over mismatch (cm_spread) is a figure of each point and bounds nothing, because a sample whose CMFB still has its gain works however far its common mode has moved.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - model
   * - dc_gain, ugf, pm
     - gm1 times the transfer from a current into the folding node to the output, solved by SymPy from the nodes F, P and OUT with their capacitances; unity feedback, so the loop gain is the half-circuit gain. The phase is unwrapped over four decades below the crossing
   * - output load
     - cload (2 pF), the drain capacitances of both cascodes, the gate capacitance of the input device on the opposite side and the gate capacitance of one native device
   * - cmfb_ugf, cmfb_pm
     - the CMFB loop broken at the correction gates: the native gm, the node Y, the diode node and the same transfer from the folding node to the output
   * - fold_pole
     - (gm + gmb) of the bottom cascode over the folding node's capacitance
   * - swing
     - four times the smaller room between the output common mode and the saturation edge of either cascode
   * - noise
     - input-referred density at 1 MHz from gamma and kf of the input, sink, correction and top source devices; it never rejects a point
   * - offset
     - three times the input-referred sigma of the threshold mismatch of the input, sink, correction and top source pairs, each pair with sqrt(2) times the kit's matching constant over sqrt(W L)
   * - cmfb_gain
     - the magnitude of the CMFB loop gain at 10 Hz, broken at the gates of the correction devices
   * - cm_sigma, cm_spread
     - the sigma of the output common mode from the threshold mismatch of the natives, the sense tails, the CMFB source, cascode and diode, the correction devices, the tail, sink and top-source mirrors and their replicas and legs, each through its first-order effect on the CMFB's balance; cm_spread is the error plus three sigma
   * - supply_current
     - tail, both top sources, the CMFB source and the output-side native current, the four legs and the reference, all as copied at the corner
   * - area
     - the finger rows with a dummy at each end, times area_overhead (3)

The matching constants are read from the kit's model library (libs.tech/combined, the one that the tables and signoff use): 5.456 mV um for nfet_01v8_lvt, 10.89 mV um for pfet_01v8_lvt and 9.07 mV um for nfet_03v3_nvt at a 2 um finger, whose threshold term grows at narrow widths. The reader checks that each device's threshold term scales as one over sqrt(l w). Current-factor mismatch is not in the kit's models, so it is in neither figure.

Limits of the model
-------------------

* The tail and top sources copy plain PMOS diodes whose VSD is their VSG, while the tail sits at the input common mode plus the input device's VSG below vdd. Over the corners the copy moves the correction current from about 0.44 (ss, -40 C) to 1.5 (ff, 125 C, 1.26 V) of its value at tt, which moves the output common mode and the CMFB diode's pole (design review, cases 19 and 26).
* Mismatch enters the offset and the common-mode spread, but not the range of the correction (case 19).
* A series stack is taken as one device of 1/n of the width (case 23).
* The common-mode input of the input pair, the poles of the native pairs' common sources and the well capacitance of the input pair are left out of both loops.

The result of the exploration is on doc/sizing.rst. The unity-gain frequency is worst at ff or ss and 125 C, where the input pair's gm/ID at its held current density is lowest, and the supply current at ff, 125 C and 1.26 V.

Explorations
------------

Each full run of ``make size`` (10^6 points, the seed of the design space) so far, with the model and the design space of its commit. The pages of the runs at c5441f1 and 8cd3c74 were written over by the next run and are not kept, and the runs at 06ea706 and 77bb8fb are on the doc/sizing.rst of the commit after each. In the run at 83ca944, 1 point meets every row with 0.3 of each margin and none with 0.5 (doc/sizing.rst).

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

Proof
-----

tests/test_sizing.py compares, at the fastest point of a fixed small draw, the model's DC gain with a Norton hand calculation from the looked-up conductances (within 0.01 dB), its unity-gain frequency with the current that the bottom cascode passes over 2 pi times the output load (within 10 %) and its offset sigma with a sum written out from the matching constants in the model file (within 1e-6). The same file holds a point just past each saturation limit and the common-mode limit, the worst over corners with unequal values in both orders, and the refusal of a missing or garbled table, design space and limits file. It also checks that a mirror copied at its replica's own drain voltage carries the reference times its ratio of fingers (a hand calculation), that the settled currents do not move on another pass at three corners, that unsettled copies fail, that the design is centred, that a draw split over worker processes gives the same result, and that the common mode moves as the common-mode sigma's weights say when one copied current is moved and the model settles. tests/test_model_agreement.py runs the loop bench on the schematic of the chosen point (designs/ota.toml) at tt and 27 C at both supplies and holds the model's DC gain within 1 dB and its unity-gain frequency within 10 % of ngspice's. tests/test_sizing_copies.py runs ngspice on the sink and tail mirrors of one kept point, with the model's node voltages held by sources, and finds the model's copied currents within 0.2 % (at that point the tail's copy at its replica's drain voltage differs by more than twice that).
