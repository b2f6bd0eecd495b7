* cmprobe: Tian's double injection between cmfb_out and cmfb_in, and the figures read from it, for the
* cmloop and cmheld benches
*
* vprobe's plus side and the injected current are both on cmfb_in, the gates of the correction
* devices; the CMFB diode drives cmfb_out. Printed: cm_error_mv, dc_gain_db (the loop gain at 10 Hz),
* ugf_mhz and pm_deg.
vprobe cmfb_in cmfb_out dc 0 ac 1
iprobe 0 cmfb_in dc 0 ac 0

.control
set num_threads=1
* the operating point comes from the first AC run (plot op1), as in the loop bench
option keepopinfo
save v(outp) v(outn) v(vcm) v(cmfb_in) i(vprobe)

* voltage injection
ac dec 3 10 1g
let cm_error_mv = 1000*((op1.v(outp) + op1.v(outn))/2 - op1.v(vcm))
print cm_error_mv
let a = v(cmfb_in)
let b = i(vprobe)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 3 10 1g
let c = v(cmfb_in)
let d = i(vprobe)

* T = -1/(1 - 1/(2(bc - ad) + a + d)), with a, b from the voltage run and c, d from the current run
let loopgain = -1/(1 - 1/(2*(ac1.b*c - ac1.a*d) + ac1.a + d))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac dc_gain_db find gain_db at=10
meas ac phase_sense find phase_deg at=100k
* the phase is unwrapped from 10 Hz, where it can start near +180 or -180 deg on an extracted block
* with the inputs held (below), so it is read modulo 360 deg: at 100 kHz within [-180, 180)
let phase_sense = phase_sense - 360*floor((phase_sense + 180)/360)

* unity crossing, the first fall through 0 dB read on the curve through the five points around it as
* in the loop bench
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
  let phase_at_ugf = phase_at_ugf - 360*ceil(phase_at_ugf/360)
  print ugf
  print phase_at_ugf
end
print dc_gain_db
if ugf gt 0
  let ugf_mhz = ugf/1e6
  print ugf_mhz
end

* the phase margin is withheld when the outputs sit over 20 mV from vcm, or when the loop's phase at
* 100 kHz is not between 0 and -180 deg: a CMFB of the wrong sense can rest at its unstable balance
* from the nodeset. The sense is read above the loop's first pole and not at 10 Hz, because with the
* inputs held the open differential path of an extracted block adds to the loop gain there
let cm_off = abs(ac1.cm_error_mv)
let phase_off = abs(phase_sense + 90)
if cm_off le 20
  if phase_off lt 90
    if ugf gt 0
      let pm_deg = 180 + phase_at_ugf
      print pm_deg
    end
  end
end
.endc
