swing: differential output range of the ota in unity feedback, by the incremental gain along a slow ramp of the input

* vdm moves the two inputs apart about the feedback, so the block sees vid = vdm - vod. The incremental
* gain is d(vod)/d(vid) along the ramp, and the range ends on each side where it falls 6 dB below the
* gain of a 10 Hz injection at rest.
.include $ROOT/cells/ota_bench.spice
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
iref vdd ibias dc 2.5u
xdut vdd vss inp inn outp outn vcm ibias cmfb cmfb ota
xfix outp outn fedp fedn fixture
vdm dm 0 dc 0
ep inp fedp dm 0 0.5
en inn fedn dm 0 -0.5

* start near the working state
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(ibias)=0.6 v(cmfb)=0.5

.control
set num_threads=1
* vid is a thousandth of vod, so the ramps converge far past the default reltol
option reltol=1e-6
* the rest operating point comes from the AC run (plot op1), as in the loop bench
option keepopinfo
save v(outp) v(outn) v(vcm) v(inp) v(inn)

alter @v.xfix.vfp[acmag]=1
alter @v.xfix.vfn[acmag]=1
alter @v.xfix.vfn[acphase]=180
ac lin 1 10 10
let cm_error_mv = 1000*((op1.v(outp) + op1.v(outn))/2 - op1.v(vcm))
print cm_error_mv
let rest_cm = (op1.v(outp) + op1.v(outn))/2
let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
print gain_db

* each side from rest to where the gain is 6 dB down
* Each side is a ramp of vdm by 0.5 V in 1 ms, read in 25 mV steps, and not a DC sweep. In the HSPICE
* mode that the kit needs, ngspice solves every point of a DC sweep afresh from the nodeset, which takes
* seconds a point on the extracted netlist, while each step of the ramp starts from the one before. The
* ramp is slow enough to leave the block at its DC operating point, and its ends agree with those of
* the DC sweep within 0.02 %. The outputs lag the first microseconds of the ramp, so the search for
* the end starts at the first 25 mV step.
alter @vdm[pwl] = [ 0 0 1m 0.5 ]
tran 50u 1m 0 50u
let vod = v(outp) - v(outn)
let gain = db(deriv(vod)/deriv(v(inp) - v(inn)))
let cm_mv = 1000*((v(outp) + v(outn))/2 - ac1.rest_cm)
let short = gain - ac1.gain_db + 6
let high = -1
meas tran high find vod when short=0 fall=1 from=50u
meas tran high_cm find cm_mv when short=0 fall=1 from=50u

alter @vdm[pwl] = [ 0 0 1m -0.5 ]
tran 50u 1m 0 50u
let vod = v(outp) - v(outn)
let gain = db(deriv(vod)/deriv(v(inp) - v(inn)))
let cm_mv = 1000*((v(outp) + v(outn))/2 - ac1.rest_cm)
let short = gain - ac1.gain_db + 6
let low = 1
meas tran low find vod when short=0 fall=1 from=50u
meas tran low_cm find cm_mv when short=0 fall=1 from=50u

* the range is withheld from a block that rests over 20 mV from vcm, or keeps its gain past the ramp
let cm_off = abs(ac1.cm_error_mv)
if cm_off le 20
  if tran1.high gt 0
    if tran2.low lt 0
      let vod_low = tran2.low
      print vod_low
      let vod_high = tran1.high
      print vod_high
      let vpp_diff = vod_high - vod_low
      print vpp_diff
      let cm_shift_mv = tran2.low_cm
      print cm_shift_mv
      let cm_shift_mv = tran1.high_cm
      print cm_shift_mv
    end
  end
end
.endc
.end
