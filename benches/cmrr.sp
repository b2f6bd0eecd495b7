cmrr: common-mode rejection of the ota in unity feedback at 10 Hz, one mismatch sample a run

* A differential and then a common-mode injection through the feedback sources each give vod, vid
* and vic at the block. The two runs solve vod = Add vid + Acd vic for the differential gain Add and
* the common-mode-to-differential gain Acd, and cmrr_db is Add over Acd.
.include $ROOT/cells/ota_bench.spice
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
iref vdd ibias dc 2.5u
xdut vdd vss inp inn outp outn vcm ibias cmfb_out cmfb_in ota
xfix outp outn inp inn fixture

* start near the working state
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(ibias)=0.6 v(cmfb_out)=0.5 v(cmfb_in)=0.5

* cmfb probe, as in the cmloop bench
vprobe cmfb_in cmfb_out dc 0 ac 0
iprobe 0 cmfb_in dc 0 ac 0

.control
set num_threads=1
* the operating point comes from the first AC run (plot op1), as in the offset bench
option keepopinfo
save v(outp) v(outn) v(vcm) v(inp) v(inn) v(cmfb_in) i(vprobe)

* differential injection
alter @v.xfix.vfp[acmag]=1
alter @v.xfix.vfn[acmag]=1
alter @v.xfix.vfn[acphase]=180
ac lin 1 10 10
let cm_error_mv = 1000*((op1.v(outp) + op1.v(outn))/2 - op1.v(vcm))
print cm_error_mv
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vic = (v(inp) + v(inn))/2

* common-mode injection
alter @v.xfix.vfn[acphase]=0
ac lin 1 10 10
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let vic = (v(inp) + v(inn))/2
let determinant = ac1.vid*vic - vid*ac1.vic
let differential = (ac1.vod*vic - vod*ac1.vic)/determinant
let converted = (ac1.vid*vod - vid*ac1.vod)/determinant
let gain_db = db(differential)
let cmrr = mag(differential)/mag(converted)
print gain_db

* cmfb loop gain at 10 Hz
alter @v.xfix.vfp[acmag]=0
alter @v.xfix.vfn[acmag]=0
alter vprobe acmag=1
ac lin 1 10 10
let a = v(cmfb_in)
let b = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac lin 1 10 10
let c = v(cmfb_in)
let d = i(vprobe)
let cmfb_loopgain = -1/(1 - 1/(2*(ac3.b*c - ac3.a*d) + ac3.a + d))
let cmfb_gain_db = db(cmfb_loopgain)
let cmfb_sense = real(cmfb_loopgain)
print cmfb_gain_db

* withheld unless the CMFB loop gain at 10 Hz is 20 dB or more with a positive real part, as in the
* offset bench
if cmfb_gain_db ge 20
  if cmfb_sense gt 0
    let cmrr_db = db(ac2.cmrr)
    print cmrr_db
  end
end
.endc
.end
