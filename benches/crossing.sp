* crossing: the first fall of gain_db through 0 dB on a sweep at 3 points a decade, included in the
* .control of the loop and CMFB probes; sets ugf (Hz, -1 without a crossing) and phase_at_ugf (deg,
* within (-360, 0]) from gain_db, phase_deg and frequency
*
* Three points a decade are too few for a straight line between two points. The crossing is the
* root of the curve of gain through the five points centred on the fall, and the phase is read on
* the curve through the same points.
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
