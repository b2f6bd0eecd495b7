Lookup
======

A table (doc/tables.rst) is read at scattered points by ``Table.lookup`` and ``Table.vgs``. Both broadcast their arguments against each other, work on every point at once with array arithmetic, and return an array of the broadcast shape. Lengths are in um, voltages in V (magnitudes for the PMOS device), and the results are per metre of width, as the table stores them.

.. code-block:: python

   from pamkit.lut.table import Table

   table = Table.load("build/lut/nfet_01v8_lvt/tt_27.npz")
   gm = table.lookup("gm", 1.0, vgs, 0.6, 0.2)
   vgs = table.vgs(1.0, 0.6, 0.2, gm_id=15.0)
   vgs = table.vgs(1.0, 0.6, 0.2, jd=2.5)

Calls
-----

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - call
     - returns
   * - ``lookup(quantity, l, vgs, vds, vsb, method="hermite", outside="raise")``
     - any quantity of the table but gamma and kf
   * - ``vgs(l, vds, vsb, gm_id=...)``
     - the VGS that gives a gm/ID in S/A, on the side of the weak-inversion peak where gm/ID falls
   * - ``vgs(l, vds, vsb, jd=...)``
     - the VGS that gives a drain current density in A/m (equal to uA/um)

``l`` must be one of the table's lengths, or the call raises ValueError whatever ``outside`` says. A point outside the grid of VGS, VDS or VSB raises ValueError that names the axis and the value. With ``outside="nan"`` the call returns NaN at those points instead, which is the form that random exploration uses.

Interpolation
-------------

By default ln ID is interpolated by cubic Hermite interpolation along VGS, VDS and VSB, one axis at a time. The slopes at the knots are the stored gm/ID, gds/ID and -gmb/ID, which are the derivatives of ln ID along the three axes. The cross derivatives that a tricubic interpolant also needs are not stored. They are estimated when the table is first looked up, by central differences of the stored slopes (second order one-sided at the edges), averaged over the ways of forming each. gm, gds and gmb are ID times the derivatives of the interpolant along VGS, VDS and VSB, so they agree exactly with the ID that the same call gives.

The other quantities, and every quantity under ``method="pchip"``, are interpolated linearly along VDS and VSB and then by pchip along VGS through the four nearest knots, with the slope rules of scipy's PchipInterpolator. ``method="linear"`` is linear along all three axes. These two are kept for the grid study (doc/lookup-study.rst).

VGS tables
----------

Two further tables give VGS against gm/ID and against ln JD at every length, VDS and VSB of the table. They are built with the table, from its own ln ID interpolant, with no simulation. Along each line of VGS the interpolant is inverted by Newton's method kept inside a bracket, so a VGS lookup followed by an ID lookup returns the same current. The slopes of VGS are ID/gm along ln JD, -gds/gm along VDS and gmb/gm along VSB. Along gm/ID they are the inverse of the slope of gm/ID, and along VDS and VSB the ratio of the cross derivatives to that slope.

gm/ID is monotonic only above its weak-inversion peak. Each line of the gm/ID table is trimmed to the run in which gm/ID falls without a break up to the top of the VGS axis. Close to the peak the interpolant of gm/ID can have two small maxima on either side of a knot, so the run starts at the upper one. A query above the peak, or below the gm/ID at VGS = 1.3 V, is outside.

A VGS lookup interpolates its table by the same Hermite scheme. A point is outside when any of the eight corners of its cell has no solution. Near the ends of the VGS axis, and near the gm/ID peak, this removes a part of a cell of the VGS table wherever a neighbouring VDS or VSB line does not reach the same current or gm/ID.

Accuracy
--------

``make check-lookup`` (``pamkit check lookup``) looks up each of the 900 points of tests/cases/lookup_points.csv on the coarse tables and compares them with ngspice's operating point at the same bias. The points are drawn with a fixed seed by tests/cases/lookup_points.py: 100 for each device at tt and 27 C, at ss and -40 C and at ff and 125 C, over every table length, VSB from 0 to 1.0 V and VDS from 50 mV to 1.3 V. A drawn point is kept when its gm/ID lies between 5 and 25 S/A, its VDS is at least vdsat plus 50 mV, and its gm/ID falls with VGS, which a second device 2 mV higher in VGS tells. The last rule keeps out the points below the weak-inversion peak, where the current is mostly junction leakage and gmin, and which no sizing point uses.

The check fails when the ID error of a point exceeds 0.1 % and the point is not listed in tests/cases/lookup_misses.txt. A NaN counts as a miss. It prints every miss, listed or not, and the largest error of ID, gm, gds, gmb and both VGS lookups with the point where it occurs. It exits 0 on a pass, 1 on a miss and 2 when it cannot run (a missing or garbled points file, list of misses or table).

The figures below are from ``make check-lookup`` at commit fcfd2e7 on the tables of ``make lut``. No point is listed as a miss.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - lookup
     - largest error
     - where
   * - ID
     - 0.055 %
     - nfet_03v3_nvt, ff, 125 C, L = 0.9 um, VGS = -0.046 V
   * - gm
     - 0.23 %
     - nfet_03v3_nvt, ss, -40 C, L = 0.5 um, VGS = 0.038 V
   * - gds
     - 2.0 %
     - nfet_01v8_lvt, ff, 125 C, L = 2 um, VDS = 0.147 V, 34 mV above vdsat plus 50 mV
   * - gmb
     - 0.22 %
     - nfet_03v3_nvt, ss, -40 C, L = 0.5 um
   * - VGS from JD
     - 0.030 mV
     - nfet_03v3_nvt, ss, -40 C, L = 0.5 um; 3 points outside, all within 10 mV of the bottom of the VGS axis
   * - VGS from gm/ID
     - 1.8 mV
     - pfet_01v8_lvt, ss, -40 C, L = 1.5 um, VGS = 0.722 V, in the shoulder of gm/ID described in doc/tables.rst; 13 points outside, all within 0.6 S/A of the largest gm/ID along their own VDS and VSB

Four of the 13 points outside the gm/ID table are of pfet_01v8_lvt at ff and 125 C with VGS below 25 mV. That device conducts at VGS = 0 there, and its largest gm/ID lies at the start of the VGS axis.

The errors of gds are the largest because gds is the derivative of the ID interpolant along VDS, on a 50 mV grid where gds changes fastest near the edge of saturation, and because the stored gds leaves out the slope of the substrate current. The error of VGS from gm/ID is set by the slope of gm/ID against VGS, which is small near the peak and in the shoulder of the PMOS device at ss and -40 C. The corner evaluations of sizing are planned to set VGS by JD, whose lookup stays within 0.03 mV.

The planted fault zero_slopes (tests/faults/zero_slopes.patch) sets the slopes of the ln ID interpolant to zero. signoff's faults check runs ``make check-lookup`` on the patched copy, which then reports 887 of the 900 points past 0.1 %.
