Lookup grid study
=================

.. This page and its plots are written by ``pamkit lut study`` (pamkit/lut/study.py); edit the generator, not the page.

The coarse tables step VGS by 50 mV. Along one slice of each device the fine table steps VGS by 5 mV, and every fine point is looked up on the coarse table by the three lookups and compared with the fine table's own value. The slice lies on knots of VDS and VSB, so only the interpolation along VGS is measured here. The accuracy against ngspice at scattered points, which also measures VDS and VSB, is the lookup check (``make check-lookup``).

========= ==========================================================================================
lookup    interpolation
========= ==========================================================================================
linear    ID and gm linear along every axis
pchip     ID and gm linear along VDS and VSB, then shape-preserving cubic along VGS through four knots
hermite   ln ID cubic Hermite along every axis with gm/ID, gds/ID and gmb/ID as slopes; gm from its VGS derivative
========= ==========================================================================================

The VGS lookups are compared in the same way. The fine table's JD and gm/ID at each point are looked up, and the VGS found is compared with the fine point's VGS. The linear and pchip lookups interpolate VGS against ln JD or gm/ID through the coarse knots of the slice, on the part where ln ID rises or gm/ID falls. The hermite lookup reads the precomputed VGS tables.

Every figure below was made by ``pamkit lut study`` at commit fcfd2e7, on the tt, 27 C tables of ``make lut``.

Errors by region
----------------

The regions are set by the fine table's gm/ID above its weak-inversion peak: weak above 20 S/A, moderate from 10 to 20 S/A, strong below 10 S/A. Each cell is the largest error in the region, in percent for ID and gm and in mV for VGS.

.. list-table::
   :header-rows: 1

   * - device
     - region
     - points
     - ID linear (%)
     - ID pchip (%)
     - ID hermite (%)
     - gm linear (%)
     - gm pchip (%)
     - gm hermite (%)
     - VGS by JD linear (mV)
     - VGS by JD pchip (mV)
     - VGS by JD hermite (mV)
     - VGS by gm/ID linear (mV)
     - VGS by gm/ID pchip (mV)
     - VGS by gm/ID hermite (mV)
   * - nfet_01v8_lvt
     - weak
     - 67
     - 30
     - 3.8
     - 0.0062
     - 30
     - 3.7
     - 0.018
     - 0.76
     - 0.061
     - 0.0026
     - 33
     - 32
     - 0.096
   * - nfet_01v8_lvt
     - moderate
     - 32
     - 9
     - 0.78
     - 0.012
     - 4.2
     - 0.52
     - 0.042
     - 1.5
     - 0.047
     - 0.0064
     - 1.7
     - 0.24
     - 0.11
   * - nfet_01v8_lvt
     - strong
     - 128
     - 1.5
     - 0.11
     - 0.0024
     - 0.21
     - 0.1
     - 0.019
     - 1.4
     - 0.051
     - 0.012
     - 2
     - 0.072
     - 0.055
   * - pfet_01v8_lvt
     - weak
     - 48
     - 18
     - 1.9
     - 0.0041
     - 18
     - 1.8
     - 0.013
     - 0.39
     - 0.045
     - 0.0017
     - 7.4
     - 5.1
     - 0.32
   * - pfet_01v8_lvt
     - moderate
     - 63
     - 12
     - 0.99
     - 0.0039
     - 10
     - 0.8
     - 0.018
     - 1
     - 0.03
     - 0.0027
     - 1.3
     - 0.33
     - 0.086
   * - pfet_01v8_lvt
     - strong
     - 143
     - 1.6
     - 0.1
     - 0.00072
     - 0.29
     - 0.029
     - 0.0068
     - 0.98
     - 0.036
     - 0.0058
     - 1.5
     - 0.038
     - 0.032
   * - nfet_03v3_nvt
     - weak
     - 61
     - 40
     - 6
     - 0.015
     - 39
     - 5.9
     - 0.045
     - 1.5
     - 0.057
     - 0.0067
     - 6.5
     - 3.9
     - 0.27
   * - nfet_03v3_nvt
     - moderate
     - 29
     - 8.7
     - 0.87
     - 0.012
     - 3.7
     - 0.33
     - 0.038
     - 1.6
     - 0.043
     - 0.0063
     - 1.8
     - 0.16
     - 0.089
   * - nfet_03v3_nvt
     - strong
     - 236
     - 1.6
     - 0.077
     - 0.0024
     - 0.47
     - 0.045
     - 0.015
     - 1.4
     - 0.036
     - 0.044
     - 1.9
     - 0.053
     - 0.33

Over all devices and regions the largest ID error is 40 % for linear, 6 % for pchip, 0.015 % for hermite. Every error falls to zero at the coarse knots, every 50 mV.

Plots
-----

.. figure:: lookup-study/nfet_01v8_lvt.png

   Errors of sky130_fd_pr__nfet_01v8_lvt along its fine slice.

.. figure:: lookup-study/pfet_01v8_lvt.png

   Errors of sky130_fd_pr__pfet_01v8_lvt along its fine slice.

.. figure:: lookup-study/nfet_03v3_nvt.png

   Errors of sky130_fd_pr__nfet_03v3_nvt along its fine slice.

Lookup time
-----------

One call looks up ID of nfet_01v8_lvt at tt and 27 C at scattered points drawn over the whole table. scipy's RegularGridInterpolator is linear over L, VGS, VDS and VSB and is built once, outside the timed calls. Each call is repeated about 100000 / points times, at least 3 and at most 200, and all times come from one run, so only their ratios carry over to another machine.

.. list-table::
   :header-rows: 1

   * - points
     - hermite (us)
     - hermite / scipy
     - hermite / linear
     - pchip / linear
   * - 1
     - 453.9
     - 2.78
     - 2.55
     - 2.06
   * - 10
     - 463.5
     - 2.58
     - 2.68
     - 2.11
   * - 100
     - 507.4
     - 2.49
     - 2.66
     - 2.21
   * - 1000
     - 1090.2
     - 2.41
     - 3.31
     - 2.16
   * - 10000
     - 6895.3
     - 2.06
     - 3.03
     - 1.71
   * - 100000
     - 88748.3
     - 2.75
     - 4.28
     - 1.80
   * - 1000000
     - 666151.0
     - 1.59
     - 2.59
     - 1.90

.. figure:: lookup-study/timing.png

   Time of one call against the number of query points.
