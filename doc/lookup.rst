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

Two further tables give VGS against gm/ID and against ln JD at every length, VDS and VSB of the table. They are built with the table, from its own ln ID interpolant, with no simulation. Along each line of VGS the interpolant is inverted by Newton's method kept inside a bracket, so the tables hold exact inverses of the ID lookup on the knots of VDS and VSB. The slopes of VGS are ID/gm along ln JD, -gds/gm along VDS and gmb/gm along VSB. Along gm/ID they are the inverse of the slope of gm/ID, and along VDS and VSB the ratio of the cross derivatives to that slope.

gm/ID is monotonic only above its weak-inversion peak. Each line of the gm/ID table is trimmed to the run in which gm/ID falls without a break up to the top of the VGS axis. Close to the peak the interpolant of gm/ID can have two small maxima on either side of a knot, so the run starts at the upper one. A query above the peak, or below the gm/ID at VGS = 1.3 V, is outside.

A VGS lookup interpolates its table by the same Hermite scheme, which gives an estimate. Between the knots of VDS and VSB the interpolated VGS table is not the inverse of the interpolated ln ID, so the estimate is refined by at most 8 Newton steps on the ln ID interpolant at the point's own length, VDS and VSB. A JD lookup solves for ln ID with gm/ID as the slope, and a gm/ID lookup solves for gm/ID, the first derivative of the interpolant along VGS, with the second derivative as the slope. Each step is limited to 50 mV and kept on the VGS axis. A point is solved when, at the returned VGS, the ID lookup's ln ID is within 1e-9 of ln JD, or its gm/ID within a relative 1e-9 of the target, and ln ID rises or gm/ID falls there.

A point is outside when any of the eight corners of its cell in the VGS table has no solution, or when it is not solved within the 8 steps. Such a point raises ValueError, which names the target and the bias, or gives NaN with ``outside="nan"``. Near the ends of the VGS axis, and near the gm/ID peak, the first rule removes a part of a cell of the VGS table wherever a neighbouring VDS or VSB line does not reach the same current or gm/ID.

The refinement makes a gm/ID lookup take about twice as long as the interpolation of the VGS table alone, and a JD lookup about 1.6 to 1.8 times as long (10\ :sup:`5` lookups at random points of nfet_01v8_lvt at tt and 27 C, each way timed 15 times in one run). No test asserts a time.

Time in the sizing
------------------

The exploration of doc/model.rst spends about nine tenths of its time in lookups, most of them VGS lookups in the settling of the currents and nodes at each corner. A VGS lookup takes only the value of its VGS table's interpolant, and an ID lookup that asks for none of gm, gds and gmb takes only the value of the ln ID interpolant. ``pamkit size --bench`` times the exploration of its points against one call that looks up ID and gm at as many scattered points of nfet_01v8_lvt at tt and 27 C (the least of 5 calls), and prints the ratio. The design-corner row sizes every point and evaluates it at tt, 27 C and 1.14 V without the layout checks. The every-corner row is the exploration's own batch run at the 18 pairs of corner and supply.

The first two rows of the table are one run each of ``pamkit size --bench --points 100000`` on the tables of ``make lut``, made at the same time on two cores, and both kept 4945 points. The third is the same bench on the tree of 68d2f0c with the corner order and the cut diode search of 7d08f2f, before the input common mode was drawn; it kept 3952 of the same draw, since the model changed between ac040b5 and 68d2f0c (the natives' source of b830e29 among others), and the corner order alone left the kept points of the fixed draw of tests/cases/kept_points.json and their figures unchanged. The last row is ``make bench`` (all 10\ :sup:`6` points of the design space) at 7d08f2f, which draws the input common mode and kept 19326 points, as ``make size`` did.

.. list-table::
   :header-rows: 1
   :widths: 28 10 15 15 15 17

   * - code
     - points
     - ID and gm (s)
     - design corner (s)
     - every corner (s)
     - every corner over ID and gm
   * - 74d36d8
     - 10\ :sup:`5`
     - 0.066
     - 93.9
     - 234.6
     - 3562
   * - ac040b5 (value-only interpolation, saturation checks first)
     - 10\ :sup:`5`
     - 0.072
     - 60.4
     - 189.2
     - 2613
   * - 68d2f0c with the corner order and the diode search of 7d08f2f
     - 10\ :sup:`5`
     - 0.075
     - 58.7
     - 87.6
     - 1176
   * - 7d08f2f (input common mode drawn, batches of 10\ :sup:`5` points)
     - 10\ :sup:`6`
     - 0.649
     - 509.5
     - 624.0
     - 961

The exploration at every corner must take at most 100 times the ID-and-gm lookups, so the ratio of 961 misses it. Evaluating first the four pairs of corner and supply that reject the most (doc/model.rst, section Node voltages) leaves the other fourteen about 5 % of the points that the design corner sizes, and halved the time at every corner. What is left is the sizing itself, which alone takes 785 times the lookups (the design-corner row holds it and one evaluation), and the first pair, ff, 125 C and 1.14 V, which sees every sized point: the sizing centres each point in six rounds of the node voltages and copies, and each pair settles the currents in seven passes of four node passes, each pass about 40 VGS lookups a point. Fewer passes, or a start from the last pass's nodes, move the figures by more than the kept-points test of tests/test_sizing.py allows (a relative 1e-9), and a target of 100 leaves about 100 lookups a point for all of it. A third attempt kept each knot's eight derivative orders together in memory, so that the gather of a cell reads eight runs and not 64 scattered values: on 10\ :sup:`5` scattered points of nfet_01v8_lvt at tt and 27 C it gave the same values to the last bit, and VGS from ln JD took 0.106 s against 0.123 s, but ID and gm took 0.076 s against 0.059 s (the least of 3 calls for VGS and of 5 for ID and gm, one run each way on one core), because the contractions then run on strided views; it was not kept. The row pamkit:sizing:forward of signoff/pending holds the ratio of 961 as unmet.

Accuracy
--------

``make check-lookup`` (``pamkit check lookup``) looks up each of the 900 points of tests/cases/lookup_points.csv on the coarse tables and compares them with ngspice's operating point at the same bias. The points are drawn with a fixed seed by tests/cases/lookup_points.py: 100 for each device at tt and 27 C, at ss and -40 C and at ff and 125 C, over every table length, VSB from 0 to 1.0 V and VDS from 50 mV to 1.3 V. A drawn point is kept when its gm/ID lies between 5 and 25 S/A, its VDS is at least vdsat plus 50 mV, and its gm/ID falls with VGS, which a second device 2 mV higher in VGS tells. The last rule keeps out the points below the weak-inversion peak, where the current is mostly junction leakage and gmin, and which no sizing point uses.

The check fails when the ID error of a point exceeds 0.1 % and the point is not listed in tests/cases/lookup_misses.txt. A NaN counts as a miss. It prints every miss, listed or not, and the largest error of ID, gm, gds, gmb and both VGS lookups with the point where it occurs. It exits 0 on a pass, 1 on a miss and 2 when it cannot run (a missing or garbled points file, list of misses or table).

The rows of ID, gm, gds and gmb are from ``make check-lookup`` at commit fcfd2e7 on the tables of ``make lut``. The two VGS rows are from ``pamkit check lookup`` at commit cfa8198 on the same tables, which gave the same figures for the other four rows. No point is listed as a miss.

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
     - 0.034 mV
     - nfet_03v3_nvt, ss, -40 C, L = 0.5 um, VGS = 0.129 V; 3 points outside, all within 10 mV of the bottom of the VGS axis
   * - VGS from gm/ID
     - 1.0 mV
     - pfet_01v8_lvt, ss, -40 C, L = 4 um, VGS = 0.613 V, where the lookup's gm/ID is 0.06 % above ngspice's and falls by 12.6 S/A a volt; 13 points outside, all within 0.6 S/A of the largest gm/ID along their own VDS and VSB

Four of the 13 points outside the gm/ID table are of pfet_01v8_lvt at ff and 125 C with VGS below 25 mV. That device conducts at VGS = 0 there, and its largest gm/ID lies at the start of the VGS axis.

The errors of gds are the largest because gds is the derivative of the ID interpolant along VDS, on a 50 mV grid where gds changes fastest near the edge of saturation, and because the stored gds leaves out the slope of the substrate current. A VGS lookup meets the ID lookup to within its tolerance, so its error is the error of the ID lookup's ln ID or gm/ID divided by the slope of that quantity against VGS. The slope of gm/ID is small near the peak and in the shoulder of the PMOS device at ss and -40 C described in doc/tables.rst, and there a gm/ID error of a few hundredths of a percent moves VGS by millivolts. The corner evaluations of sizing are planned to set VGS by JD, whose lookup stays within 0.034 mV.

tests/test_lookup_vgs.py holds the four points of tests/cases/vgs_points.csv, which tests/cases/vgs_points.py writes from ngspice operating points of the reference finger. They lie between knots of VDS and VSB, where the estimate of the VGS table alone is 3.8 to 21 mV from ngspice's VGS. At each point the ID lookup at the returned VGS must give the target gm/ID within 1e-6, and the VGS must lie within the 1.0 mV given above, and within 0.034 mV for a JD lookup at the first point. The table gives the distance from ngspice's VGS of a gm/ID lookup and of the estimate alone, from tests/test_lookup_vgs.py on the tree of cfa8198.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - point
     - estimate alone
     - VGS lookup
   * - nfet_01v8_lvt, ss, 125 C, L = 0.5 um, VDS = 0.3649 V, VSB = 0.6601 V, VGS = 0.3254 V
     - 21.2 mV
     - 0.004 mV
   * - nfet_01v8_lvt, tt, 125 C, L = 0.35 um, VDS = 0.6029 V, VSB = 0.0105 V, VGS = 0.2067 V
     - 7.2 mV
     - 0.011 mV
   * - pfet_01v8_lvt, ff, -40 C, L = 4 um, VDS = 0.4546 V, VSB = 0.7603 V, VGS = 0.5564 V
     - 6.2 mV
     - 2.4 mV
   * - pfet_01v8_lvt, ss, -40 C, L = 2 um, VDS = 0.2720 V, VSB = 0.8557 V, VGS = 0.7494 V
     - 3.8 mV
     - 0.064 mV

The third point is an expected failure of the test. The ID lookup's gm/ID there is 0.07 % above ngspice's, and ngspice's gm/ID falls by only 7.7 S/A a volt, so the ID lookup itself gives the target gm/ID 2.4 mV above ngspice's VGS.

The planted fault zero_slopes (tests/faults/zero_slopes.patch) sets the slopes of the ln ID interpolant to zero. signoff's faults check runs ``make check-lookup`` on the patched copy, which then reports 887 of the 900 points past 0.1 %.
