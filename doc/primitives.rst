Layout primitives
=================

Every primitive is drawn with klayout.db on the 5 nm grid and returns its cell, its SPICE subcircuit and its pins from one call, so the layout and the netlist cannot drift apart. No kit cell or PCell is used. The rule values come from pamkit/kit.py, where each is named by its rule in the kit's periphery rules.

Finger row
----------

A finger row is one diffusion strip with gates across it. Each source or drain strip between two gates is 0.29 um long and holds one column of contacts, a local interconnect strip and a metal 1 strip, which runs down to the metal 2 trunk of its net. Each gate has its own poly contact above the diffusion and a metal 1 strip up to the metal 2 trunk of its gate net. A row carries one dummy finger at each end. The dummy shares its inner diffusion with the outermost active finger, and its gate and outer diffusion are tied by local interconnect to the net of that shared diffusion, so the dummy is shorted in both the layout and the netlist and LVS drops it from both.

Rows are stacked with their trunk channels between them. Trunks of the same net in different channels are joined by vertical metal 3 straps, placed at both ends of the rows in mirror order. Each cell has a tap rail at its top and bottom (p-tap for NMOS, n-tap in the n-well for PMOS), joined by a strap and brought out as the body port.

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

Lengths are given in um and must lie on the grid and be at least 0.35 um (0.5 um for the native device).

Common-centroid pair
--------------------

The pair is drawn in units of two fingers that share a drain, with the sources shared between units. Rows alternate between ABBA and BAAB patterns (ABBAABBA and so on for more units), so each row is symmetric about its centre and each device has the same number of fingers in every row. The drains, the common source and the two gates are brought out on metal 2 trunks that run the full width of the rows.

Interdigitated mirror
---------------------

The mirror is one row of two-finger units of the reference (A) and the output (B), placed symmetrically about the row's centre, for example BAB for 1:2 with one reference unit and BABBAB for 1:2 with two. A pattern with odd counts of both devices has no symmetric row and is refused. The reference is diode-connected through its gate strap. The gates of all fingers share one trunk.

Centroid check
--------------

``pamkit check centroid GDS CELL`` extracts the MOS fingers of a cell with klayout.db's own device extraction, groups them by gate net and diffusion nets, leaves out shorted dummies, and compares the area-weighted centroids of the gate areas of every pair of groups. It passes when the largest distance is at most one grid step (5 nm), prints each group's centroid, and exits 1 on a miss and 2 when it cannot run (a missing or unreadable GDS, a missing cell, or fewer than two devices). ``make check-centroid`` runs it on every pair and mirror test cell.

Test cells
----------

======== ================= ============= ====== ============ ====================================
cell     primitive         device        L (um) fingers      gate area per device (um\ :sup:`2`)
======== ================= ============= ====== ============ ====================================
pair_p   pair, 4 rows      pfet_01v8_lvt 4      16 per side  128
pair_n   pair, 2 rows      nfet_01v8_lvt 1      8 per side   16
mirror_n mirror 1:2        nfet_01v8_lvt 1      4 and 8      8 and 16
mirror_p mirror 1:1        pfet_01v8_lvt 2      4 and 4      16 and 16
row_nvt  device row        nfet_03v3_nvt 0.6    4            4.8
======== ================= ============= ====== ============ ====================================

Each test cell is listed in signoff/ota.toml and is judged by signoff's DRC (KLayout and Magic's full rules), LVS and extraction on its own. The committed netlists in cells/ are compared with freshly written ones by signoff's rebuilt check.
