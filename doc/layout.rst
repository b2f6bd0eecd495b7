Layout
======

The block's layout is generated from designs/ota.toml by the same primitive calls that write its netlist (pamkit/block.py). Each of its three parts, the core, the CMFB and the bias, is drawn in three steps over one object (pamkit/layout/core.py): place, route and pin. The block ``ota`` then places the three parts in rows and joins them (pamkit/layout/top.py). ``pamkit layout --design designs/ota.toml`` (``make layout``) writes build/gds/ota_core.gds, ota_cmfb.gds, ota_bias.gds and ota.gds, and ``pamkit netlist`` writes cells/ota_core.spice, ota_cmfb.spice and ota_bias.spice beside cells/ota.spice, whose ``ota`` places the three parts as one instance each.

Core
----

The core holds the PMOS input pair and tail, the NMOS sinks with the correction devices, the NMOS bottom cascodes, the PMOS top cascodes and the PMOS top sources. Each primitive is a cell of its own, placed as an instance. The devices are stacked in bands in the order of the plan's floorplan, the PMOS input stage at the top, then the PMOS top sources and cascodes, then the NMOS cascodes, sinks and correction devices, every band 3 um below the one above. A common-centroid pair, and a device that the two halves share, is centred on the vertical axis at x = 0. The two halves of a pair drawn as two devices (the cascodes at the present point) are placed 2 um apart, the right one as the mirror image of the left.

.. list-table::
   :header-rows: 1

   * - band
     - devices
     - cell
     - width x height (um)
   * - tail
     - tail, vbp
     - ota_tail, 302 fingers in 4 rows, L = 4 um
     - 341.67 x 26.04

   * - input
     - input pair, inp and inn, from tail to foldn and foldp
     - ota_input, pair of 380 fingers a device, L = 0.75 um
     - 407.13 x 18.49
   * - source
     - top sources, vbs, on ptopp and ptopn
     - ota_source, pair of 88 fingers a device, L = 2 um
     - 215.95 x 18.49
   * - top
     - top cascodes, vb4, from ptopp to outp and ptopn to outn
     - ota_top, 11 fingers, L = 1.5 um, twice
     - 54.24 x 8.00
   * - bottom
     - bottom cascodes, vb3, from outp to foldp and outn to foldn
     - ota_bottom, 9 fingers, L = 0.75 um, twice
     - 30.36 x 7.88
   * - sink
     - sinks, ibias, on foldp and foldn
     - ota_sink, pair of 44 fingers a device, L = 4 um
     - 207.08 x 18.38
   * - correction
     - correction devices, cmfb_in, on foldp and foldn
     - ota_correction, pair of 16 fingers a device, L = 0.75 um
     - 28.46 x 18.38
The input pair and the tail sit inside an n-tap guard ring (``ring.tap_ring``) on the pair's body net, vdd at the present point. The ring's tap stands in an n-well frame of its own, 2 um outside both cells and a well space (1.27 um) clear of their wells, and the band below the ring is moved down by what the frame needs beyond the 3 um band gap. A ring in one n-well with the devices makes that well one resistive sheet, and the RC extraction couples every body and tap contact on it to the others. The core extracted that way held 111737 resistors, 90477 of them on vdd. With the frame it holds 36473, 15204 of them on vdd (``signoff run signoff/ota.toml --only drc,lvs,pex`` at 252e086, before the pairs' trunks were spaced). In a trial with the frame 2.5 um out and only the core extracted, the loop bench read 20.25 MHz and 57.12 deg against 20.26 MHz and 57.13 deg with the shared well, at tt, 27 C and 1.14 V, and ran in 33 s against 74 s. The CMFB and the bias are placed and routed the same way (section Other parts).

Routing
~~~~~~~

Every pin of a primitive (pamkit/layout/canvas.py, ``Pin``) is a net, a layer, a box and a side, moved into place with its cell. A net reaches a vertical metal 3 track in a channel 2 um outside the widest band. The first net of each differential pair (outp, ptopp, foldp, inp) is routed in the left channel only, the second in the right channel only, and every other net in both. A metal 3 strap of a pin takes a via3 where it is met. A metal 2 trunk or the ring's metal 1 is first carried out past its cell on its own layer and lifted on a metal 3 riser. From there a 0.4 um metal 4 wire runs out to the net's track. The metal 4 wires of one cell and side are at least 0.7 um apart in y and stay within the pin's own band, so that a riser never reaches beside a wider cell above or below, and a pin and its mirror partner on the other side (the other net of its pair, or the same net) take the same y, so the two halves of every differential net are drawn as mirror images. A shared net with tracks in both channels is joined across the core by a metal 4 wire above every cell. Nothing else crosses the axis.

The plan puts power on metal 1 and metal 2 rails and signals on metal 2 and metal 3. The core departs from it: the primitives already use metal 2 for their trunks and metal 3 for their straps on both sides, so every net of the core, vdd and vss among them, leaves its cell on metal 4 and runs in the channels on metal 3 (design review, case 65).

Each wire and cut is checked against the current of its net (pamkit/layout/wires.py). A net's current is the sum of the design currents of every drain and source on it, the most any of its wires can carry. The generator refuses a wire narrower than that current needs at the kit's current density and a single cut that cannot carry it. The kit states its limits only in the technology LEF of the sky130_fd_sc_hd library (DCCURRENTDENSITY AVERAGE of each layer, at a junction temperature of 90 C) and gives no derating to 125 C, so the rule uses them as stated. The currents are those of the design file, at the point's design corner and not at 125 C. At the present point the largest is 160 uA on the tail net, against 290 uA for one via and 840 uA for the narrowest wire that the core draws itself, a 0.3 um metal 2 trunk carried out at 2.8 mA/um. The primitives' own wires inside their cells are not checked.

.. list-table::
   :header-rows: 1

   * - layer
     - limit
   * - met1, met2
     - 2.8 mA/um
   * - met3, met4
     - 6.8 mA/um
   * - mcon, via, via2, via3
     - 0.36, 0.29, 0.48 and 0.48 mA a cut

Ports
~~~~~

The core's ports are labelled on metal 3 pins at the top end of their tracks, on the core's top edge. In each channel the first port takes the outermost track, so that the ports read in the order of the subcircuit from each edge inwards. The inner nets (foldp, foldn, ptopp, ptopn, tail) are labelled on their tracks without a pin.

.. list-table::
   :header-rows: 1

   * - port
     - tracks
   * - vdd, vss
     - both channels
   * - inp, outp
     - left channel
   * - inn, outn
     - right channel
   * - ibias, cmfb_in, vbp, vbs, vb3, vb4
     - both channels

Picture
~~~~~~~

.. image:: layout/ota_core.png

Each picture is drawn from its part's GDS with KLayout's own layer colours, for example ``python doc/layout/picture.py build/gds/ota_core.gds ota_core doc/layout/ota_core.png``. The core covers 437.87 um by 145.11 um, 63539 um2. The input pair's 380 fingers a device in two rows set its width, since the pair primitive needs a row count that divides the 190 units of a device and keeps every row within the tap distance.

Other parts
-----------

The CMFB (ota_cmfb) stacks its PMOS source and cascode, the two native pairs in one p-tap guard ring on vss, their NMOS tails as one common-centroid pair and the CMFB diode. Each native pair is a common-centroid pair of its output-side and vcm-side devices, the outp pair on the left and the outn pair on the right as its mirror image, so that outp and outn, and sensep and sensen, are routed as mirror images, and vcm, y and the rest in both channels. The bias (ota_bias) stacks its replicas, legs and diodes, each a row of single fingers on the axis, PMOS above NMOS, with every net in both channels.

.. list-table::
   :header-rows: 1

   * - part
     - bands from the top
     - width x height (um)
     - ports
   * - ota_cmfb
     - cmfb_source, cmfb_cascode, sense (in the ring), sense_tail, cmfb_diode
     - 140.35 x 86.06, 12079 um2
     - vdd, vss, outp, outn, vcm, ibias, cmfb_out, vbs, vb4
   * - ota_bias
     - tail_replica, source_replica, top_bias, leg_bottom, sink_replica, bottom_replica, leg_tail, leg_source, leg_cascode, bottom_bias
     - 122.16 x 114.19, 13949 um2
     - vdd, vss, ibias, vbp, vbs, vb3, vb4

.. image:: layout/ota_cmfb.png

.. image:: layout/ota_bias.png

The bias is a tall stack of ten bands, the first floorplan that the generator gives and not a compact one. Each leg still has a cell of its own, apart from the device it copies.

Block
-----

The block (``ota``, pamkit/layout/top.py) places the core, the CMFB and the bias in rows from the top, each centred on the axis at x = 0, and joins them on metal. The core's tracks are the spine of the block. Its side channels lie outside the widest band, so its tracks run down past the narrower parts below it. In the gap above each lower part, every port of that part has a 0.4 um metal 4 bus on each side where the part has a track, 0.7 um from the next, from the part's track (carried up on metal 3) to the core's track of the same net (carried down). A differential pair's two nets share one height, outp on the left and outn on the right, so the block's own wiring is a mirror image about the axis. vcm and cmfb_out, which the core lacks, run out to tracks of the block's own beyond the core's outermost tracks and up to the top edge.

.. list-table::
   :header-rows: 1

   * - port
     - where
   * - vdd, vss
     - metal 4 rails 2 um wide across the block above the core, each joined to the core's tracks of its net
   * - inp, outp
     - metal 3 pin on the top edge, left channel
   * - inn, outn
     - metal 3 pin on the top edge, right channel
   * - ibias, cmfb_in, vcm, cmfb_out
     - metal 3 pins on the top edge, both sides

Every net of a part is also labelled by its name in the block's top cell, on its track, where the checks of the block read them. Each well and the substrate are tapped within the parts, every row of fingers between its own tap rails within the latch-up distance, and the block adds no well of its own. The rails and the buses are checked against the block's currents as the parts' wires are. At the present point vdd carries at most 131 uA by the design currents, against 13.6 mA for a rail and 480 uA for the single via3 at each track.

.. image:: layout/ota.png

The block covers 443.47 um by 375.86 um inside its boundary, 166683 um2 (ota.area_um2, ``signoff run signoff/ota.toml --only drc,lvs,pex`` at 34e2a68). The area row of the specification asks at most 5000 um2, a stretch row that the block misses 33 times over, and the model's estimate at the chosen point is 22696 um2 (designs/ota.toml, area). The model takes the area of the finger rows with their dummies three times over (area_overhead in designs/ota-space.toml), while the drawn block is 7.3 times its estimate, most of it in the gaps beside the narrower bands of the core and beside the CMFB and the bias, which stand in rows under the 438 um wide core. signoff/ota.toml lists the block without its layout until its benches on the extraction fit CI's time (design review, case 79), so CI does not run the block's own DRC, LVS and extraction, which were run as named here. The block is clean in Magic and KLayout DRC and in LVS (1724 devices, 10 ports), and its RC extraction holds 8841 fF of wiring and 63139 resistors, 32418 of them on vss and 19724 on vdd.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - what it holds
     - command
   * - DRC
     - signoff's Magic and KLayout decks, without density
     - ``signoff run signoff/ota.toml``
   * - LVS
     - netgen against cells/ota.spice and each part's netlist, with pins and device sizes
     - ``signoff run signoff/ota.toml``
   * - extraction
     - Magic, parasitics = "rc"
     - ``signoff run signoff/ota.toml``
   * - centroid
     - the two devices of each pair in place (input pair, sinks, correction devices, top sources, each native pair, the native pairs' tails) share a centroid within 5 nm, in the core, in the CMFB and in the block
     - ``make check-centroid``
   * - guard ring
     - every gate of the core's input pair and tail, and of the CMFB's native pairs, lies inside a closed ring of its tap type, in each part and in the block, the rest of the gates left out
     - ``make check-ring``
   * - symmetry
     - in the core and the CMFB, every device or pair of devices mirrors about the axis within 5 nm and 0.1 % of gate area, and each differential net's own routing mirrors onto the other net's with an XOR under 2 % of its area
     - ``make check-symmetry``
   * - block wiring
     - the block's own metal 3, metal 4 and via3 are their own mirror image about the axis, and every port is pinned at the top edge
     - tests/test_top.py

The symmetry check (pamkit/checks/symmetry.py) compares only the routing that the core itself draws. A common-centroid pair stacks its two drains' and two gates' trunks by rows and not mirrored, so its own wiring is not a mirror image: in the extraction below, foldn couples to inn by 26.3 fF and foldp to inp by 1.79 fF, while each net's whole capacitance differs from its partner's by at most 2.6 % (inp 346.6 fF, inn 355.6 fF). tests/test_core.py holds the whole hierarchy to the check's tolerance as a listed miss (design review, case 64).

``signoff run signoff/ota.toml --only drc,lvs,pex,rebuilt -v`` at f1d0ffe found the three parts clean in both DRC decks and matched in LVS (ota_core 1430 devices and 12 ports, ota_cmfb 177 and 9, ota_bias 117 and 7), and extracted them with 5902, 861 and 924 fF of wiring (111737, 9087 and 13234 resistors); the couplings above are that extraction's capacitors summed by net. ``make check-centroid`` and ``make check-symmetry`` at the same commit passed on the core and the CMFB with every pair 0.0 nm from its centroid and from its mirror, and every net pair 0.000 % apart. The planted fault off_centroid_core swaps the first two units of the input pair's first row in the core only. ``signoff run signoff/ota.toml --only faults`` on the tree of 6696742 with the fault's entry counted it caught: the centroid check read 21.9 nm on ota_core, and the mirror-symmetry check does not see a swap, which moves the two devices' centroids apart by equal and opposite amounts. The planted fault no_guard_ring_core draws the core without its ring, and the guard-ring rule must then fail on ota_core; a copy of pamkit and designs patched by hand read 1074 misses in 1074 gates of the input stage, while the CMFB still passed.

The symmetry check is not run on the block. It judges the routing of each differential net in the cell it is given, and the block's top cell draws only its buses and port tracks, so the nets that the parts route inside themselves have no shapes there, and the check stops with an error. The block's own wiring is held to its mirror image by tests/test_top.py instead.

The planted fault no_guard_ring_block leaves the tap of the input stage's ring out of the block's copy of the core, and the guard-ring rule must then fail on ota while ota_core alone passes. A copy of the tree at 5376fab with the patch applied read 1074 misses in 1130 gates on ota and a pass on ota_core (``pamkit check ring`` on each GDS).
