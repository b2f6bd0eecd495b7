loop whose gain flattens past its crossing, read by the cmfb probe of benches/cmprobe.sp

* A = (2 pi fu / s) (1 + s / (2 pi fz)) from v(cmfb_in) to minus the source's voltage. The source
* drives cmfb_out through 1 Ohm and cmfb_in carries 1 aF, so the loop gain is A to a part in 1e8 up
* to 1 GHz. With fz = 3 fu the gain crosses unity at fu / sqrt(1 - (fu/fz)^2) = 10.607 MHz with a
* phase margin of 90 + atan(f/fz) = 109.47 deg, and at 3 points a decade flattens to -9.2 dB two
* points past the crossing.
.param twopi=6.283185307179586
.param fu=10meg fz=30meg ci=1p

vcm vcm 0 0.6
voutp outp 0 0.6
voutn outn 0 0.6

* integrator with no dc path of its own; the loop through vprobe sets its operating point
gint 0 integ cmfb_in 0 {twopi*fu*ci}
cint integ 0 {ci}
eamp source 0 value={-(v(integ) + fu/fz*v(cmfb_in))}
rout source cmfb_out 1
cgate cmfb_in 0 1a
.include probe.sp
.end
