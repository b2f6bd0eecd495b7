loop: differential loop gain of the ota in unity feedback, by Tian's double injection

* The input common mode is vdd/2 + shift, with shift from the chosen point (cells/ota_bench.spice).
.include $ROOT/cells/ota_bench.spice
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
iref vdd ibias dc 2.5u
xdut vdd vss inp inn outp outn vcm ibias cmfb cmfb ota
xfix outp outn inp inn fixture
* The nodeset starts the operating point near the working state (23 Newton iterations against 599
* from zero with mismatch) and changes no answer; the supply bench, which has none, shows that the
* block reaches that state by itself from a supply ramp.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(ibias)=0.6 v(cmfb)=0.5

.control
set num_threads=1
* every analysis after the first sets the netlist up again, which takes seconds on an extracted netlist,
* so the operating point comes from the first AC run (plot op1) and not from an op of its own
option keepopinfo
* keep only the vectors that the figures use, since an extracted netlist has thousands of nets
save v(outp) v(outn) v(vcm) v(inp) v(inn) i(v.xfix.vfp) i(v.xfix.vfn)

* voltage injection, differential
alter @v.xfix.vfp[acmag]=1
alter @v.xfix.vfn[acmag]=1
alter @v.xfix.vfn[acphase]=180
ac dec 3 10 1g
let cm_error_mv = 1000*((op1.v(outp) + op1.v(outn))/2 - op1.v(vcm))
print cm_error_mv
let a = (v(inn) - v(inp))/2
let b = (i(v.xfix.vfp) - i(v.xfix.vfn))/2

* current injection, differential
alter @v.xfix.vfp[acmag]=0
alter @v.xfix.vfn[acmag]=0
alter @i.xfix.ifp[acmag]=1
alter @i.xfix.ifn[acmag]=1
alter @i.xfix.ifn[acphase]=180
ac dec 3 10 1g
let c = (v(inn) - v(inp))/2
let d = (i(v.xfix.vfp) - i(v.xfix.vfn))/2

* T = -1/(1 - 1/(2(bc - ad) + a + d)), with a, b from the voltage run and c, d from the current run,
* each the differential half of the two sides, so that a block whose halves differ a little still
* reads its differential loop and not a mix with the common-mode loop
let loopgain = -1/(1 - 1/(2*(ac1.b*c - ac1.a*d) + ac1.a + d))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac dc_gain_db find gain_db at=10
meas ac phase_low find phase_deg at=10

* unity crossing
.include $ROOT/benches/crossing.sp
print dc_gain_db
if ugf gt 0
  let ugf_mhz = ugf/1e6
  print ugf_mhz
end

* the phase margin is withheld when the loop gain is not near 0 deg at 10 Hz: a block whose feedback
* is positive latches, although its balanced operating point still gives a gain and a crossing
let phase_off = abs(phase_low)
if phase_off lt 90
  if ugf gt 0
    let pm_deg = 180 + phase_at_ugf
    print pm_deg
  end
end
.endc
.end
