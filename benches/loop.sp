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
* The sweep has 3 points a decade, too few for a straight line between two points. The first fall
* through 0 dB is the root of the curve of gain through the five points centred on it, and the phase
* is read on the curve through the same points.
let count = length(gain_db)
let positive = gain_db gt 0
let fall = positive[0,count-2]*(1 - positive[1,count-1])
let above = vecmin(vector(count - 1) + count*(1 - fall))

* a loop without a unity crossing prints neither ugf_mhz nor pm_deg, so the rows fail on a missing
* figure and the run is not voided
let ugf = -1
if above lt count - 1
  let first = above - 2
  if first lt 0
    let first = 0
  end
  if first gt count - 5
    let first = count - 5
  end

  let g0 = gain_db[first]
  let g1 = gain_db[first+1]
  let g2 = gain_db[first+2]
  let g3 = gain_db[first+3]
  let g4 = gain_db[first+4]
  * the crossing is the root of the curve through the five gains within the interval of the fall,
  * found by bisection; a curve fitted the other way, t against gain, runs wild where the gain
  * flattens two points past the crossing
  let left = above - first
  let low = left
  let high = left + 1
  repeat 40
    let t = (low + high)/2
    let g = g0*(t-1)*(t-2)*(t-3)*(t-4)/24 - g1*t*(t-2)*(t-3)*(t-4)/6 + g2*t*(t-1)*(t-3)*(t-4)/4 - g3*t*(t-1)*(t-2)*(t-4)/6 + g4*t*(t-1)*(t-2)*(t-3)/24
    if g gt 0
      let low = t
    else
      let high = t
    end
  end
  let t = (low + high)/2
  let x = log10(real(frequency))
  let ugf = 10^(x[first] + t*(x[first+1] - x[first]))
  let p0 = phase_deg[first]
  let p1 = phase_deg[first+1]
  let p2 = phase_deg[first+2]
  let p3 = phase_deg[first+3]
  let p4 = phase_deg[first+4]
  let phase_at_ugf = p0*(t-1)*(t-2)*(t-3)*(t-4)/24 - p1*t*(t-2)*(t-3)*(t-4)/6 + p2*t*(t-1)*(t-3)*(t-4)/4 - p3*t*(t-1)*(t-2)*(t-4)/6 + p4*t*(t-1)*(t-2)*(t-3)/24
  print ugf
  print phase_at_ugf
end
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
