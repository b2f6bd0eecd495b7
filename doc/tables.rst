Device tables
=============

A table holds the small-signal parameters of one device at one process corner and one temperature, on a grid of length, VGS, VDS and VSB. The reference device is one finger of the width that the finger-row generator draws, with the source and drain areas and perimeters of an inner finger with shared diffusion (pamkit/kit.py), so a device in the block is a whole number of table fingers. Every value is stored per metre of width, except vth and vdsat. The voltages of the PMOS device are stored as magnitudes.

Grid
----

============================ ========================================== =========================== =================== ===============
device                       lengths (um)                               VGS (V)                     VDS (V)             VSB (V)
============================ ========================================== =========================== =================== ===============
sky130_fd_pr__nfet_01v8_lvt  0.35 0.5 0.75 1 1.5 2 3 4                  0 to 1.3 in 0.05            0.05 to 1.3 in 0.05 0 to 1.0 in 0.1
sky130_fd_pr__pfet_01v8_lvt  0.35 0.5 0.75 1 1.5 2 3 4                  0 to 1.3 in 0.05            0.05 to 1.3 in 0.05 0 to 1.0 in 0.1
sky130_fd_pr__nfet_03v3_nvt  0.5 0.6 0.7 0.8 0.9                        -0.6 to 1.3 in 0.05         0.05 to 1.3 in 0.05 0 to 1.0 in 0.1
============================ ========================================== =========================== =================== ===============

The reference finger is 2 um wide, with ad = as = 0.29 um\ :sup:`2`, pd = ps = 2.29 um and nf = 1, and nrd and nrs keep the kit's default of 0.14/W squares. Each device has nine tables: tt, ss and ff, each at -40 C, 27 C and 125 C. The corner is the model library's section of that name.

A fine table with VGS in 5 mV steps is built at tt and 27 C for one slice of each device, for the grid study. Its VDS and VSB are knots of the coarse grid, so a coarse lookup at the slice interpolates along VGS alone.

=============== ====== ======= =======
device          L (um) VDS (V) VSB (V)
=============== ====== ======= =======
nfet_01v8_lvt   1      0.6     0
pfet_01v8_lvt   1      0.6     0
nfet_03v3_nvt   0.6    0.6     0
=============== ====== ======= =======

Quantities
----------

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - name
     - meaning
     - made from the ngspice operating point
   * - id
     - drain current at the terminal (A/m)
     - the current in a zero-volt source in series with the drain
   * - gm, gds, gmb
     - conductances at the terminals (S/m); gmb is d ID/d VBS
     - gm/k, gds/k + gbd and gmbs/k - gbd, where k is given below
   * - cgg
     - gate capacitance (F/m)
     - cgg + cgso + cgdo + cgbo
   * - cgs, cgd, cgb
     - gate to source, drain and bulk (F/m)
     - -cgs + cgso, -cgd + cgdo, -cgb + cgbo
   * - cdd, css
     - drain and source capacitance (F/m)
     - cdd + cgdo + capbd, css + cgso + capbs
   * - cdb, csb
     - drain and source to bulk (F/m)
     - -cdb + capbd, -csb + capbs
   * - vth, vdsat
     - threshold and saturation voltage (V)
     - as given
   * - gamma
     - white noise of the drain current over 4kT gm
     - .noise at 1 Hz, every white source of the device
   * - kf
     - flicker noise of the drain current at 1 Hz over gm\ :sup:`2`, times W (V\ :sup:`2`/Hz m)
     - .noise at 1 Hz, the device's 1/f source

The kit's models place the nrd and nrs squares of diffusion outside the channel, so the operating-point gm, gds and gmbs belong to the inner nodes. With the drops across the source and drain resistances read from the inner voltages, each is divided by k = 1 + (gm + gmbs) Rs + gds (Rs + Rd). The correction is 0.1 % to 0.4 % in moderate inversion and grows with current. It keeps gm equal to the slope of ID against the terminal VGS, which the Hermite lookup relies on. ngspice reports the inner voltages and channel current of the PMOS device as magnitudes, as the table stores them.

The capacitances of ngspice's BSIM4 operating point leave out the overlap terms, and cdd, css, cdb and csb leave out the junctions. The sums above add them, so each figure is the capacitance that an AC analysis sees at the terminals.

gamma and kf are stored on a sub-grid: every VGS point, VDS at 0.2, 0.6 and 1.0 V, and VSB = 0. A device's noise is its own gm times the factor read at its VGS and length. The white part counts the channel, the source and drain resistances and the body resistances, and is summed from those sources, because at 1 Hz it is far below the flicker part.

Model behaviour seen in the tables
----------------------------------

These were read from the 27 tables that ``make lut`` wrote at commit 496d3ae.

* The kit's thermal-noise model (tnoimod = 1) gives a gamma far below the n/2 of shot noise in weak inversion. For nfet_01v8_lvt at L = 1 um, tt, -40 C and VDS = 0.6 V it is 0.05 at VGS = 0.15 V (gm/ID of 25) and 1.1 to 1.7 for VGS from 0.25 to 0.65 V. The table keeps the model's value, which is also what the noise bench simulates.
* For nfet_03v3_nvt at L = 0.5 um and 0.6 um, the model's channel thermal noise is negative in deep triode (VDS = 0.2 V, VGS from 0.85 to 1.3 V depending on corner), so gamma is negative at up to 13 points of a table (ff, -40 C) and at none at 125 C. No sizing point uses that region.
* In deep weak inversion the terminal current includes the junction leakage and the gmin of 1e-12 S across each junction, so gm/ID falls below 1 at VGS = 0 at -40 C, and gmb is slightly negative there.
* The stored gds leaves out the slope of the model's substrate current, which flows from drain to body. A single-device AC run of nfet_01v8_lvt at L = 3 um, tt, 27 C, VGS = 0.666 V, VDS = 1.226 V and VSB = 0.643 V found a terminal gds 1.5e-4 higher than the table's. That run was made once, outside the tests, and the gap at short lengths and in strong inversion was not measured.
* pfet_01v8_lvt at ss and -40 C has a shoulder in gm/ID at moderate inversion. At L = 1.5 um, VDS = 0.35 V and VSB = 0.6 V, gm/ID falls only from 21.96 to 21.46 S/A between VGS = 0.70 and 0.75 V, so VGS is poorly set by gm/ID there (see doc/lookup.rst).

File format
-----------

A table is a NumPy .npz archive at ``build/lut/DEVICE/CORNER_TEMPERATURE.npz`` (for example ``build/lut/pfet_01v8_lvt/ss_-40.npz``), and the fine table adds ``_fine`` to the name.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - array
     - contents
   * - header
     - JSON: format, device, corner, temperature, finger_width (um), kit, model_library, ngspice (version), settings of the builder, noise (true or false)
   * - l, vgs, vds, vsb
     - the grid vectors, each rising strictly
   * - the quantities above
     - float64, shape (l, vgs, vds, vsb)
   * - noise_vds, gamma, kf
     - when noise is true; gamma and kf have shape (l, vgs, noise_vds)
   * - gm_id_axis, ln_jd_axis
     - the axes of the VGS tables: gm/ID from 1 to 40 S/A in 0.5 S/A steps, and ln JD (JD in A/m) in steps of 0.25 over the table's range
   * - vgs_by_gm_id, vgs_by_ln_jd
     - float32, shape (l, gm_id or ln_jd, vds, vsb, 4): VGS and its slopes along the first axis, VDS and VSB; NaN where no VGS gives the value

The VGS tables are computed from the table itself when it is built (doc/lookup.rst), so the builder runs no simulation for them. The format is 2, and a table of format 1 is refused and must be built again. A coarse table of an LVT device takes 13 MB, of which 6 MB are the VGS tables, and ``make lut`` writes about 320 MB.

``Table.load`` refuses, with the file and the reason, a file that is missing, truncated or garbled, one without a header or with a header that lacks a key, one of another format, one whose arrays have the wrong shape, one with a NaN or an infinite value, and one whose current is not positive everywhere, since ln ID has no value there. The VGS tables may hold NaN, but not an infinite value, a VGS without all three slopes, or no solution at all. ``Table.save`` applies the same checks before it writes.

Building
--------

``pamkit lut build`` writes one ngspice deck for each table and runs them in a pool of one ngspice a core, each in its own folder under build/lut/runs with one thread. The DC deck holds every length and VSB value as its own device under one nested sweep (VGS inside VDS), with the operating-point values saved at every point, and the builder checks that the swept gate and drain voltages lie on the grid. The noise deck holds every point of the noise sub-grid as its own device, and one .noise run at 1 Hz gives each device's share. A run that exits with an error, prints an error or leaves a result missing stops the build with the deck and its log named. The raw files are removed once a table is written.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - command
     - what it does
   * - ``make lut``
     - all 27 tables and the three fine tables into build/lut
   * - ``pamkit lut build --out DIR``
     - the same, into DIR
   * - ``--devices``, ``--corners``, ``--temperatures``
     - a subset, for example ``--devices nfet_03v3_nvt --corners ss``
   * - ``--no-fine``
     - leaves out the fine tables
   * - ``--jobs N``
     - N ngspice runs at once instead of one a core

The build makes 57 ngspice runs. Each spends about 3.5 s loading the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 45 20 20 15

   * - run, at commit e873187 in a clean clone on this machine
     - cores
     - wall time
     - CPU time
   * - ``make lut``
     - 8
     - 51.6 s
     - 290 s
   * - ``taskset -c 0,1 make lut``
     - 2
     - 150.9 s
     - 284 s

The VGS tables take 0.4 to 0.7 s of CPU time for each coarse table (one call of ``inverse_tables`` on the ss, -40 C tables of each device, timed once). No test asserts a time.

Proof
-----

tests/test_lut_proof.py takes one point of each table kind for each device (the coarse table at ss -40 C, ff 125 C and tt 27 C, and the fine table) and runs a second simulation of a single device at that bias. It compares id with the .op run and gm, gds and gmb with the real part of the terminal admittance at 1 Hz from four AC runs, within 1e-6 for id and gm and 1e-5 for gds and gmb. It compares the capacitances with the .op run within 1e-4, and with the imaginary part of the admittance at 1 MHz within 3 %, which tests each sum (an overlap or junction term left out, a factor of 2 or a wrong sign is far past 3 %, while the drops across the diffusion resistances move the AC figures by up to 1 %). gamma and kf are compared within 3 % with a hand calculation from the spectrum of a single-device .noise run from 1 Hz to 1 GHz: the white part read at 1 GHz and the flicker part at 1 Hz, each over the terminal gm.
