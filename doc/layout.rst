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
     - ota_tail, 96 fingers in 2 rows, L = 3 um
     - 171.55 x 14.01
   * - input
     - input pair, inp and inn, from tail to foldn and foldp
     - ota_input, pair of 180 fingers a device, L = 0.75 um
     - 199.13 x 18.49
   * - source
     - top sources, vbs, on ptopp and ptopn
     - ota_source, pair of 40 fingers a device, L = 3 um
     - 148.03 x 18.49
   * - top
     - top cascodes, vb4, from ptopp to outp and ptopn to outn
     - ota_top, 111 fingers in 3 rows, L = 0.75 um, twice
     - 59.05 x 20.02
   * - bottom
     - bottom cascodes, vb3, from outp to foldp and outn to foldn
     - ota_bottom, 32 fingers, L = 0.5 um, twice
     - 29.60 x 7.88
   * - sink
     - sinks, ibias, on foldp and foldn
     - ota_sink, pair of 64 fingers a device, L = 3 um
     - 226.88 x 18.38
   * - correction
     - correction devices, cmfb_in, on foldp and foldn
     - ota_correction, pair of 20 fingers a device, L = 0.5 um
     - 27.12 x 18.38

The cells' sizes are their bounding boxes in the GDS that ``pamkit layout --design designs/ota.toml`` writes at 8cbb9ba.

The input pair and the tail sit inside an n-tap guard ring (``ring.tap_ring``) on the pair's body net, vdd at the present point. The ring's tap stands in an n-well frame of its own, 2 um outside both cells and a well space (1.27 um) clear of their wells, and the band below the ring is moved down by what the frame needs beyond the 3 um band gap. A ring in one n-well with the devices would make that well one resistive sheet, on which the RC extraction couples every body and tap contact to the others, and the frame keeps the ring's well apart. The CMFB and the bias are placed and routed the same way (section Other parts).

Routing
~~~~~~~

Every pin of a primitive (pamkit/layout/canvas.py, ``Pin``) is a net, a layer, a box and a side, moved into place with its cell. A net reaches a vertical metal 3 track in a channel 2 um outside the widest band, except cmfb_in and cmfb_out, the two ends of the CMFB loop, which leave on metal 5 straps (section Straps). The first net of each differential pair (outp, ptopp, foldp, inp) is routed in the left channel only, the second in the right channel only, and every other net in both. A metal 3 strap of a pin takes a via3 where it is met. A metal 2 trunk or the ring's metal 1 is first carried out past its cell on its own layer and lifted on a metal 3 riser. From there a 0.4 um metal 4 wire runs out to the net's track. The metal 4 wires of one cell and side are at least 0.7 um apart in y and stay within the pin's own band, so that a riser never reaches beside a wider cell above or below, and a pin and its mirror partner on the other side (the other net of its pair, or the same net) take the same y, so the two halves of every differential net are drawn as mirror images. A shared net with tracks in both channels is joined across the core by a metal 4 wire above every cell. Apart from these wires, only the bars and straps of cmfb_in and cmfb_out reach the axis.

The plan puts power on metal 1 and metal 2 rails and signals on metal 2 and metal 3. The core departs from it: the primitives already use metal 2 for their trunks and metal 3 for their straps on both sides, so every net of the core, vdd and vss among them, leaves its cell on metal 4 and runs in the channels on metal 3 (design review, case 65), and cmfb_in runs on metal 5.

Each wire and cut is checked against the current of its net (pamkit/layout/wires.py). A net's current is the sum of the design currents of every drain and source on it, the most any of its wires can carry. The generator refuses a wire narrower than that current needs at the kit's current density and a single cut that cannot carry it. The kit states its limits only in the technology LEF of the sky130_fd_sc_hd library (DCCURRENTDENSITY AVERAGE of each layer, at a junction temperature of 90 C) and gives no derating to 125 C, so the rule uses them as stated. The currents are those of the design file, at the point's design corner and not at 125 C. At the present point the largest is 128 uA on the tail net, against 290 uA for one via and 840 uA for the narrowest wire that the core draws itself, a 0.3 um metal 2 trunk carried out at 2.8 mA/um. The primitives' own wires inside their cells are not checked.

.. list-table::
   :header-rows: 1

   * - layer
     - limit
   * - met1, met2
     - 2.8 mA/um
   * - met3, met4
     - 6.8 mA/um
   * - met5
     - 10.17 mA/um
   * - mcon, via, via2, via3, via4
     - 0.36, 0.29, 0.48, 0.48 and 2.49 mA a cut

Straps
~~~~~~

cmfb_in and cmfb_out have no tracks. A track runs the height of the block beside other nets, and its capacitance on the CMFB diode node would move that node's pole towards the CMFB loop's crossing. In each part, every pin of such a net rises to a 0.4 um metal 4 bar in the gap below its band, and a via4 joins the bar to metal 5 straps, 1.6 um wide, that run down to the part's bottom edge. cmfb_in has one strap on the axis, and cmfb_out two, 3.2 um to either side of it. In the core the bar of cmfb_in lies below the correction devices, and in the CMFB one bar of cmfb_out lies below the CMFB cascode and one below the CMFB diode. The net's name is labelled on each bar.

Ports
~~~~~

The core's ports are labelled on metal 3 pins at the top end of their tracks, on the core's top edge, and cmfb_in on a metal 5 pin at the bottom end of its strap, on the core's bottom edge. In each channel the first port takes the outermost track, so that the ports read in the order of the subcircuit from each edge inwards. The inner nets (foldp, foldn, ptopp, ptopn, tail) are labelled on their tracks without a pin.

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
   * - ibias, vbp, vbs, vb3, vb4
     - both channels
   * - cmfb_in
     - none, a metal 5 strap on the axis

Picture
~~~~~~~

.. image:: layout/ota_core.png

Each picture is drawn from its part's GDS with KLayout's own layer colours, for example ``python doc/layout/picture.py build/gds/ota_core.gds ota_core doc/layout/ota_core.png``, and the four pictures on this page are those that doc/layout/picture.py draws from the GDS of ``pamkit layout`` at 8cbb9ba. The core covers 248.88 um by 148.20 um, 36884 um2. The sinks' pair, 64 fingers a device at L = 3 um in two rows, is the widest band and sets its width.

Other parts
-----------

The CMFB (ota_cmfb) stacks its PMOS source and cascode, the two native pairs in one p-tap guard ring on vss, their NMOS tails as one common-centroid pair and the CMFB diode, with cmfb_out on its straps (section Straps). Each native pair is a common-centroid pair of its output-side and vcm-side devices, the outp pair on the left and the outn pair on the right as its mirror image, so that outp and outn, and sensep and sensen, are routed as mirror images, and vcm, y and the rest in both channels. The CMFB source, 21 fingers at L = 3 um, is drawn in four rows, the most that the generator allows, so that the trunks of node Y, its drain, are short. The bias (ota_bias) stacks its replicas, legs and diodes and the gate capacitor on VB3, each a row of single fingers on the axis, PMOS above NMOS, with every net in both channels.

.. list-table::
   :header-rows: 1

   * - part
     - bands from the top
     - width x height (um)
     - ports
   * - ota_cmfb
     - cmfb_source, cmfb_cascode, sense (in the ring), sense_tail, cmfb_diode
     - 74.56 x 99.60, 7426 um2
     - vdd, vss, outp, outn, vcm, ibias, cmfb_out, vbs, vb4
   * - ota_bias
     - tail_replica, source_replica, top_bias, leg_bottom, sink_replica, bottom_replica, leg_tail, leg_source, leg_cascode, bottom_bias, bottom_decap
     - 113.78 x 123.89, 14097 um2
     - vdd, vss, ibias, vbp, vbs, vb3, vb4

.. image:: layout/ota_cmfb.png

.. image:: layout/ota_bias.png

The bias is a tall stack of eleven bands, the first floorplan that the generator gives and not a compact one. Each leg still has a cell of its own, apart from the device it copies. The last band is the gate capacitor on VB3, 19 fingers at L = 4 um in one row, 92.83 um wide.

Block
-----

The block (``ota``, pamkit/layout/top.py) places the core, the CMFB and the bias in rows from the top, each centred on the axis at x = 0, and joins them on metal. The core's tracks are the spine of the block. Its side channels lie outside the widest band, so its tracks run down past the narrower parts below it. In the gap above each lower part, every port of that part has a 0.4 um metal 4 bus on each side where the part has a track, 0.7 um from the next, from the part's track (carried up on metal 3) to the core's track of the same net (carried down). A differential pair's two nets share one height, outp on the left and outn on the right, so the block's own wiring is a mirror image about the axis. vcm, which the core lacks, runs out to tracks of the block's own beyond the core's outermost tracks and up to the top edge. cmfb_in and cmfb_out have no buses. Their metal 5 straps run on from the bottom of their parts, past the parts below, to pins on the block's bottom edge, cmfb_in on the axis and cmfb_out 3.2 um to either side of it.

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
   * - ibias, vcm
     - metal 3 pins on the top edge, both sides
   * - cmfb_in
     - metal 5 pin on the bottom edge, on the axis
   * - cmfb_out
     - two metal 5 pins on the bottom edge, 3.2 um to either side of the axis

Every net of a part is also labelled by its name in the block's top cell, on its track, where the checks of the block read them. Each well and the substrate are tapped within the parts, every row of fingers between its own tap rails within the latch-up distance, and the block adds no well of its own. The rails and the buses are checked against the block's currents as the parts' wires are. At the present point vss carries at most 137 uA and vdd 134 uA by the design currents, against 13.6 mA for a rail and 480 uA for the single via3 at each track.

.. image:: layout/ota.png

``signoff run signoff/x_ota.toml --only drc,lvs,pex -j 8`` at 8cbb9ba, in which signoff/x_ota.toml lists the block with its layout (Block, section Extracted block), found all 13 cells of the library clean in Magic and KLayout DRC and in LVS and extracted them. The bounding boxes that it read, by which the area row is judged, are these.

.. list-table::
   :header-rows: 1

   * - cell
     - width x height (um)
     - area (um2)
   * - ota_core
     - 248.88 x 148.20
     - 36884
   * - ota_cmfb
     - 74.56 x 99.60
     - 7426
   * - ota_bias
     - 113.78 x 123.89
     - 14097
   * - ota
     - 252.88 x 401.50
     - 101530

The area row of the specification asks at most 5000 um2, a stretch row that the block misses 20 times over. The model's estimate at the chosen point is 13858 um2 (designs/ota.toml, area), the finger rows with their dummies three times over (area_overhead in designs/ota-space.toml). The three parts together cover 58407 um2, 4.2 times the estimate, and the block 7.3 times, most of it in the gaps beside the narrower bands of the core and beside the CMFB and the bias, which stand in rows under the 249 um wide core. signoff/ota.toml lists the block without its layout until its benches on the extraction fit CI's time (design review, case 79), so CI does not run the block's own DRC, LVS and extraction, which were run as named here.

The block's schematic and its extraction each hold 1270 transistors, dummies included, with each instance of a part's cell counted (1026 in the core, 152 in the CMFB and 92 in the bias). The spec run of Block, section Extracted block, extracted the block again at 8cbb9ba, and in that run netgen, which merges parallel fingers before it compares, matched the two netlists as 45 devices on 25 nets and the block's 10 ports. The netlist that the benches of that run simulate takes its capacitors from Magic's extraction without resistance and spreads them over the nodes of the RC network. It holds 5572 fF of wiring capacitance in 755 capacitors (signoff's figure ota.wiring_fF) and 63212 resistors, 11944 of them on vdd and 42762 on vss. signoff's pex check reads 3553 fF of wiring in the core, 632 fF in the CMFB and 738 fF in the bias.

The table gives the wiring on the nodes of the two loops and of the bias, with the capacitors summed by net. The first column is the netlist that the benches simulate. The second is Magic's RC netlist of the same run, summed as [wiring] of the sizing model was summed at 3ee5555 (Sizing model, section Figures). In that netlist each net's capacitance to vss equals its whole capacitance in the extraction without resistance, and its coupling capacitors to the other nets come beside it, so its sums are 1.5 to 2.0 times those of the simulated netlist.

.. list-table::
   :header-rows: 1

   * - net
     - simulated netlist (fF)
     - RC netlist (fF)
   * - cmfb_out
     - 94.5, of it 28.6 to cmfb_in
     - 153.3, of it 28.6 to cmfb_in
   * - cmfb_in
     - 73.4
     - 118.6
   * - node Y of the CMFB (xi2_y)
     - 127.0, of it 37.9 to vdd and 26.8 to vss
     - 227.2, of it 37.9 to vdd and 127.0 to vss
   * - foldp, foldn
     - 298.3, 300.2
     - 511.8, 507.3
   * - outp, outn
     - 197.1, 197.1
     - 358.2, 358.2
   * - ptopp, ptopn
     - 147.1, 148.3
     - 290.2, 290.0
   * - sensep, sensen (the sense tails)
     - 56.9, 58.2
     - 94.7, 95.0
   * - tail
     - 363.5
     - 721.3
   * - VB3
     - 429.9
     - 731.6
   * - ibias
     - 629.4
     - 969.0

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
     - the block's own metal 3, metal 4, via3 and metal 5 are their own mirror image about the axis, every port but cmfb_in and cmfb_out is pinned at the top edge, and those two have no track and are pinned on metal 5 at the bottom edge
     - tests/test_top.py

The symmetry check (pamkit/checks/symmetry.py) compares only the routing that the core itself draws. A common-centroid pair stacks its two drains' and two gates' trunks by rows and not mirrored, so its own wiring is not a mirror image. In the netlist that the spec run simulates (section Block), foldn couples to inn by 9.9 fF and foldp to inp by 2.6 fF, while each differential net's whole capacitance differs from its partner's by at most 2.2 % (sensep 56.9 fF, sensen 58.2 fF). tests/test_core.py holds the whole hierarchy to the check's tolerance as a listed miss (design review, case 64).

``make check-centroid``, ``make check-symmetry`` and ``make check-ring`` run ``pamkit check centroid``, ``pamkit check symmetry`` and ``pamkit check ring`` on ota_core, ota_cmfb and ota (the symmetry check on the two parts only), the centroid and ring targets also on the library's primitive cells, and all three run in CI's ``make test``. They have not been run on the GDS of 8cbb9ba outside CI, so no reading of them is given here.

The planted fault off_centroid_core swaps the first two units of the input pair's first row in the core only, and the centroid check must then fail on ota_core. The planted fault no_guard_ring_core draws the core without its ring, and the guard-ring rule must then fail on ota_core. signoff's faults check plants each fault in a copy of the project and runs its make target ([[fault]] of signoff/ota.toml). It runs in CI's ``make test``, and no patched copy of 8cbb9ba has been run outside it.

The symmetry check is not run on the block. It judges the routing of each differential net in the cell it is given, and the block's top cell draws only its buses and port tracks, so the nets that the parts route inside themselves have no shapes there, and the check stops with an error. The block's own wiring is held to its mirror image by tests/test_top.py instead.

The planted fault no_guard_ring_block leaves the tap of the input stage's ring out of the block's copy of the core, and the guard-ring rule must then fail on ota while ota_core alone passes.
