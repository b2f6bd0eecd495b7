swing: differential output range of the ota in unity feedback, by the incremental gain along a DC sweep

* vdm moves the two inputs apart about the feedback, so the block sees vid = vdm - vod. The incremental
* gain is d(vod)/d(vid) along the sweep, and the range ends on each side where it falls 6 dB below the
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
* vid is a thousandth of vod, so the sweep converges far past the default reltol
option reltol=1e-6 itl2=2000
op
let cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
print cm_error_mv
let rest_cm = (v(outp) + v(outn))/2

alter @v.xfix.vfp[acmag]=1
alter @v.xfix.vfn[acmag]=1
alter @v.xfix.vfn[acphase]=180
ac lin 1 10 10
let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
print gain_db

* each side from rest to where the gain is 6 dB down
dc vdm 0 0.5 0.025
let vod = v(outp) - v(outn)
let gain = db(deriv(vod)/deriv(v(inp) - v(inn)))
let cm_mv = 1000*((v(outp) + v(outn))/2 - op1.rest_cm)
let short = gain - ac1.gain_db + 6
let high = -1
meas dc high find vod when short=0 fall=1
meas dc high_cm find cm_mv when short=0 fall=1

dc vdm 0 -0.5 -0.025
let vod = v(outp) - v(outn)
let gain = db(deriv(vod)/deriv(v(inp) - v(inn)))
let cm_mv = 1000*((v(outp) + v(outn))/2 - op1.rest_cm)
let short = gain - ac1.gain_db + 6
let low = 1
meas dc low find vod when short=0 fall=1
meas dc low_cm find cm_mv when short=0 fall=1

* the range is withheld from a block that rests over 20 mV from vcm, or keeps its gain past the sweep
let cm_off = abs(op1.cm_error_mv)
if cm_off le 20
  if dc1.high gt 0
    if dc2.low lt 0
      let vod_low = dc2.low
      print vod_low
      let vod_high = dc1.high
      print vod_high
      let vpp_diff = vod_high - vod_low
      print vpp_diff
      let cm_shift_mv = dc2.low_cm
      print cm_shift_mv
      let cm_shift_mv = dc1.high_cm
      print cm_shift_mv
    end
  end
end
.endc
.end
