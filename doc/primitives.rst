Layout primitives
=================

Every primitive is drawn with klayout.db on the 5 nm grid and returns its cell, its SPICE subcircuit and its pins from one call, so the layout and the netlist cannot drift apart. Each pin is a net, a layer, a box and the side it faces: the metal 3 strap on each side for a net drawn in several rows, and both ends of the metal 2 trunk for a net of one row. No kit cell or PCell is used. The rule values come from pamkit/kit.py, where each is named by its rule in the kit's periphery rules.

Finger row
----------

A finger row is one diffusion strip with gates across it. Each source or drain strip between two gates is 0.29 um long and holds one column of contacts, a local interconnect strip and a metal 1 strip, which runs down to the metal 2 trunk of its net. Each gate has its own poly contact above the diffusion and a metal 1 strip up to the metal 2 trunk of its gate net. A row carries one dummy finger at each end. The dummy shares its inner diffusion with the outermost active finger, and its gate and outer diffusion are tied by local interconnect to the net of that shared diffusion, so the dummy is shorted in both the layout and the netlist and LVS drops it from both.

Rows are stacked with their trunk channels between them. In a pair's row the source trunk runs between the two drains' trunks. Diffusion trunks stand 0.64 um apart, and a pair's two gate trunks, and a row's last gate trunk and the next row's first trunk, 1 um apart, because a least-space run the length of a wide pair couples its two halves. In the block's extraction the folding nodes coupled to each other by 164 fF and the input gates by 139 fF with every trunk at the least metal 2 space, and by 19.3 fF and 78.6 fF with this order and spacing. Trunks of the same net in different channels are joined by vertical metal 3 straps at both ends of the rows, in the same order outwards on each side, except that a pair's two drains and two gates trade places on the right, so that the pair's two sides are mirror images of each other. A row with fewer fingers than the others is centred under them, which keeps a device's centroid in the middle of the cell. Each cell has a tap rail at its top and bottom (p-tap for NMOS, n-tap in the n-well for PMOS), joined by a strap and brought out as the body port.

.. list-table::
   :header-rows: 1

   * - device
     - finger width
     - markers and implants
     - body
   * - sky130_fd_pr__nfet_01v8_lvt
     - 2 um
     - nsdm, lvtn
     - p-tap rails
   * - sky130_fd_pr__pfet_01v8_lvt
     - 2 um
     - psdm, lvtn, n-well over the whole cell
     - n-tap rails in the n-well
   * - sky130_fd_pr__nfet_03v3_nvt
     - 2 um
     - nsdm, lvtn, the native marker (81/60) and thick oxide (hvi) over the whole cell
     - p-tap rails inside the thick oxide

The finger width lies inside one model bin of each device (1 um to 3 um for the LVT devices, 1 um to 4 um for the native one). The netlist gives each finger the source and drain area of an inner finger with shared diffusion, W times 0.145 um, and the perimeter W + 0.29 um, which counts the gate edge as Magic's extraction does.

.. list-table::
   :header-rows: 1

   * - generator
     - arguments
     - ports
   * - ``finger_row``
     - device, length, the nets of every diffusion and gate left to right, ports, body, finger width
     - as given
   * - ``device_row``
     - device, length, fingers (even)
     - d g s b
   * - ``pair``
     - device, length, fingers per side, rows (even)
     - d1 d2 g1 g2 s b
   * - ``mirror``
     - device, length, reference units, output units
     - ref out s b
   * - ``cap_array``
     - units per capacitor (even), unit width and length, columns, top nets, bottom nets
     - the top nets (t1 t2 and so on by default) and the bottom net (b)
   * - ``guarded_row``
     - device, length, fingers (even), deep
     - d g s b, and w with deep
   * - ``ring.surround``
     - a drawn cell, the ring's net, tap type (p or n), deep, the n-well ring's net
     - the cell's own, with the ring's nets added

Lengths are given in um and must lie on the grid and be at least 0.35 um (0.5 um for the native device).

Common-centroid pair
--------------------

The pair is drawn in units of two fingers that share a drain, with the sources shared between units. Rows alternate between ABBA and BAAB patterns (ABBAABBA and so on for more units), so each row is symmetric about its centre and each device has the same number of fingers in every row. The drains, the common source and the two gates are brought out on metal 2 trunks that run the full width of the rows.

Interdigitated mirror
---------------------

The mirror is one row of two-finger units of the reference (A) and the output (B), placed symmetrically about the row's centre, for example BAB for 1:2 with one reference unit and BABBAB for 1:2 with two. A pattern with odd counts of both devices has no symmetric row and is refused. The reference is diode-connected through its gate strap. The gates of all fingers share one trunk.

Capacitor array
---------------

The capacitor array is a grid of equal units of sky130_fd_pr__cap_mim_m3_1, each a capm rectangle of the unit width (x) and length (y), all on one metal 3 plate that forms the common bottom plate. Every capm carries an array of via3 at 0.4 um pitch, at least 0.14 um inside its edge, under a metal 4 plate. Columns are 0.84 um apart. Between two rows lies a channel with one or two metal 4 tracks, 0.5 um wide and 0.4 um from the unit plates, so a channel is 1.15 um wide for one track and 1.95 um for two. Each unit reaches the track of its capacitor in the channel below or above it by a metal 4 stub up to 1 um wide. The stubs stay under 3 um wide, so only the unit plates count as wide metal 4 (m4.5ab). The tracks end on 0.5 um metal 3 spines at both sides of the plate, placed at least 1.34 um from every capm, which is Magic's capm.11 and stricter than the deck's 0.5 um. No metal 2, via or via2 is drawn.

Units are assigned in pairs placed opposite each other about the centre of the array, so the centroid of every capacitor lies exactly at the centre. The lower half is filled row by row in alternating directions. Two capacitors alternate along this order, which gives a checkerboard for the test cell. More than two capacitors are placed in blocks, and a size that puts units of three capacitors into one row is refused, because metal 4 can reach only two from one row.

A ring of dummy units surrounds the array. The metal 4 plate of each dummy reaches 0.405 um past the outer edge of its capm onto a row of via3 down to the bottom plate, which extends 0.43 um past the outer capm. Both plates of a dummy are therefore on the bottom net, and the netlist carries every dummy as a unit with both terminals on that net, so LVS sees the same shorted units in both views.

Each track over the plate adds to its capacitor. When the routing gives one capacitor fewer tracks than another, it gets half tracks beside the dummy rows, from its left spines in the bottom channel and from its right spines in the top channel. The spines are ordered outwards by capacitor on the left and in the reverse order on the right, so every full track has the same length. Magic's extraction in the signoff run of ``.ci/run`` on a clean clone at 2f1c475 gives the test cell 42.06 fF of wiring from ta to b, 42.20 fF from tb to b and 20.05 fF from ta to tb.

Because the capacitors share one plate, they must share one bottom net, and the generator refuses different bottom nets. It also refuses a unit under 1 um wide or long (capm.1), an odd number of units for a capacitor, a column count that leaves a row unfilled and a size off the 5 nm grid. The top nets are pins on metal 4 at the left end of a track, and the bottom net is a pin on the metal 3 plate at its lower left corner. The subcircuit has one line for each unit, top plate first, for example ``XC8 ta b sky130_fd_pr__cap_mim_m3_1 W=5 L=5``.

The generator reports the capacitance of each capacitor from the coefficients of the model in libs.ref at tt (camimc 2.00 fF/um\ :sup:`2` and cpmimc 0.19 fF/um, with w and l widened by m3_dw, -0.025 um, and tol_m3, 0 um). A 5 um unit thus has 2 x 4.975\ :sup:`2` + 0.19 x 4 x 4.975 = 53.28 fF. The tt section of sky130.lib.spice takes the model from continuous/models_capacitors.spice instead, which has 2 fF/um\ :sup:`2` on w and l widened by 0.15 um and no perimeter term, so ngspice gives 53.045 fF a unit. Parasitic wiring is not included in either figure.

.. list-table::
   :header-rows: 1

   * - test cell cap_array, each capacitor
     - value
     - source
   * - generator and hand calculation
     - 426.26 fF
     - ``cells.draw`` on designs/cells.toml, and the coefficients read from the kit's files by tests/test_caps.py
   * - ngspice
     - 424.36 fF
     - AC run of tests/test_caps.py at 1 MHz, ngspice-45, cells/cap_array.spice with the tt section of sky130.lib.spice

The ngspice figure lies 0.45 % under the hand calculation, and the test asserts agreement within 3 %.

Guard ring
----------

``ring.surround`` closes a guard ring around any drawn cell, 0.6 um outside the cell's bounding box. The ring is a 0.41 um tap strip with one row of contacts along each side, and local interconnect and metal 1 over it all round. Its implant (psdm for a p-tap ring, nsdm for an n-tap ring) reaches 0.125 um past the tap on both edges. An n-tap ring sits in one n-well that covers the ring and all it encloses. The ring's net is a port of the cell and is labelled on the ring's metal 1 where it is not a port already.

With the deep n-well option the p-tap ring taps an isolated p-well. Deep n-well is drawn under the ring and everything inside it, and an n-well ring with its own n-tap ring lies over the deep n-well's edge. The n-well ring's net is a port of its own.

.. list-table::
   :header-rows: 1

   * - spacing of the deep n-well option
     - drawn (um)
     - kit rule (um)
   * - p-tap ring to the inner edge of the n-well ring
     - 0.6
     - 0.13 (difftap.11)
   * - deep n-well past the inner edge of the n-well ring
     - 1.2
     - 1.03 (nwell.6)
   * - n-well ring past the edge of the deep n-well
     - 0.6
     - 0.4 (nwell.5)
   * - n-tap ring inside the n-well ring, each side
     - 0.695
     - 0.18 (difftap.10)

``guarded_row`` draws a device row and closes a ring around it on the row's body net, a p-tap ring for NMOS and an n-tap ring for PMOS. The row keeps its own tap rails, which are joined to the ring on metal 1 at both ends. With ``deep = true`` an NMOS row sits in an isolated p-well whose net is the body port b, and the n-well ring is the port w. A PMOS row in deep n-well is refused.

In guard_dnw Magic extracts the isolated p-well as net b and the deep n-well with its ring as net w, with 15.4 fF between them. The substrate outside the ring, which the test cell does not tap, is extracted as its own net, which signoff ties to ground, with 25.6 fF to w (signoff run of ``.ci/run`` on a clean clone at 2f1c475).

Centroid check
--------------

``pamkit check centroid GDS CELL`` extracts the MOS fingers of a cell with klayout.db's own device extraction, groups them by gate net and diffusion nets, leaves out shorted dummies, and compares the area-weighted centroids of the gate areas of every pair of groups. It passes when the largest distance is at most one grid step (5 nm), prints each group's centroid, and exits 1 on a miss and 2 when it cannot run (a missing or unreadable GDS, a missing cell, or fewer than two devices). In a capacitor array the check groups the capm shapes by top net (that of the via3 on the capm) and bottom net (that of the metal 3 under it), leaves out dummies whose plates share one net, and compares the capm-area centroids of the groups in the same way, apart from any MOS groups. A capm over no metal 3 makes the check exit 2. ``make check-centroid`` runs it on every pair, mirror and capacitor array test cell.

Guard-ring rule
---------------

``pamkit check ring GDS CELL`` requires every MOS gate of a cell, found through its whole hierarchy, to lie inside a closed guard ring of its tap type. A gate is diff and poly. It is an NMOS gate when nsdm covers it and it lies outside n-well, and a PMOS gate when psdm covers it and it lies inside n-well. A p-tap is tap and psdm outside n-well, and an n-tap is tap and nsdm inside n-well. The taps of each type are merged, and every merged polygon with a hole is a closed ring. A gate is inside a ring when it lies wholly within the hole, so a gate flush with the inner edge is inside. The rule requires the following:

* An NMOS gate outside deep n-well lies inside a closed p-tap ring.
* A PMOS gate lies inside a closed n-tap ring.
* An NMOS gate inside deep n-well lies inside a closed p-tap ring within the same deep n-well. That p-tap ring lies inside the hole of a closed n-tap ring, and the n-well under the n-tap ring covers the whole edge of the deep n-well.

Shapes that touch only at a corner are not joined, so a ring with a gap of any width, or with the other implant over part of it, is open. A gate that is neither NMOS nor PMOS, and an NMOS gate across the edge of the deep n-well, are misses. Each miss is printed on its own line with the kind of the gate, its bounding box and the reason. The last line starts with ``ring: pass:``, ``ring: fail:`` or ``ring: error:`` and names the cell, the number of gates and the least distance from a gate to the inner edge of its ring (over the gates that pass). ``make check-ring`` runs the rule on guard_nmos, guard_pmos and guard_dnw.

==== =====================================================================================
exit result
==== =====================================================================================
0    every gate lies inside its ring
1    at least one miss
2    the rule cannot run (a missing or unreadable GDS, a missing cell, or no gate in the cell)
==== =====================================================================================

Test cells
----------

.. list-table::
   :header-rows: 1

   * - cell
     - primitive
     - device
     - L (um)
     - fingers or units
     - gate or capm area per device (um\ :sup:`2`)
     - cell area (um\ :sup:`2`)
   * - pair_p
     - pair, 4 rows
     - pfet_01v8_lvt
     - 4
     - 16 per side
     - 128
     - 1846.2
   * - pair_n
     - pair, 2 rows
     - nfet_01v8_lvt
     - 1
     - 8 per side
     - 16
     - 416.12
   * - mirror_n
     - mirror 1:2
     - nfet_01v8_lvt
     - 1
     - 4 and 8
     - 8 and 16
     - 195.91
   * - mirror_p
     - mirror 1:1
     - pfet_01v8_lvt
     - 2
     - 4 and 4
     - 16 and 16
     - 242.59
   * - row_nvt
     - device row
     - nfet_03v3_nvt
     - 0.6
     - 4
     - 4.8
     - 65.479
   * - cap_array
     - capacitor array, 4 x 4
     - cap_mim_m3_1
     - 5
     - 8 units each
     - 200 and 200 (5 um by 5 um units)
     - 1508.5
   * - guard_nmos
     - guarded row, p-tap ring
     - nfet_01v8_lvt
     - 0.5
     - 4
     - 4
     - 99.011
   * - guard_pmos
     - guarded row, n-tap ring in the n-well
     - pfet_01v8_lvt
     - 0.5
     - 4
     - 4
     - 103.44
   * - guard_dnw
     - guarded row in an isolated p-well in deep n-well
     - nfet_01v8_lvt
     - 0.5
     - 4
     - 4
     - 210.28

The capacitor array holds its 16 units in 4 rows of 4 inside a ring of 20 dummy units, 36 units in all, and covers 39.48 um by 38.21 um.

Each test cell is listed in signoff/ota.toml and is judged by signoff's DRC (KLayout and Magic's full rules), LVS and extraction on its own. The cell areas are signoff's figures (area_um2) from ``signoff run signoff/ota.toml --only drc,lvs,pex`` at b66cb67, with the trunks spaced as above. The committed netlists in cells/ are compared with freshly written ones by signoff's rebuilt check.
