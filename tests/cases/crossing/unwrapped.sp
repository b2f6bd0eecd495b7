loop whose phase at 10 Hz is near +180 deg, read by the cmfb probe of benches/cmprobe.sp

* A = 2 pi fu / s - k / (1 + s / (2 pi fp))^2 from v(cmfb_in) to minus the source's voltage, as an
* extracted block's CMFB loop with the inputs held, where the open differential path outweighs the
* loop below a few kHz. At 10 Hz the second term leads and the phase reads about -178 deg; at
* 100 kHz the phase is -48 deg and at the crossing near 10 MHz the first term alone is left.
.param twopi=6.283185307179586
.param fu=10meg fp=300 k=1e7 ci=1p r=1k

vcm vcm 0 0.6
voutp outp 0 0.6
voutn outn 0 0.6

* integrator with no dc path of its own; the loop through vprobe sets its operating point
gint 0 integ cmfb_in 0 {twopi*fu*ci}
cint integ 0 {ci}

* two real poles at fp
gone 0 one cmfb_in 0 {1/r}
rone one 0 {r}
cone one 0 {1/(twopi*fp*r)}
gtwo 0 two one 0 {1/r}
rtwo two 0 {r}
ctwo two 0 {1/(twopi*fp*r)}

eamp source 0 value={-(v(integ) - k*v(two))}
rout source cmfb_out 1
cgate cmfb_in 0 1a
.include probe.sp
.end
