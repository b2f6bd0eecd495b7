offset: input-referred offset of the ota in unity feedback, one mismatch sample a run

* vos_mv is the differential input that the block needs for zero differential output: in unity
* feedback the outputs settle at vod = -vos A/(1 + A), so vos = -vod (1 + 1/A), with A the loop
* gain at 10 Hz through the feedback sources (gain_db). The input common mode is vdd/2 + shift,
* with shift from the chosen point (cells/ota_bench.spice).
.include $ROOT/cells/ota_bench.spice
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
iref vdd ibias dc 2.5u
xdut vdd vss inp inn outp outn vcm ibias cmfb_out cmfb_in ota
xfix outp outn inp inn fixture
* The nodeset starts the operating point near the working state (23 Newton iterations against 599
* from zero with mismatch) and changes no answer; the supply bench, which has none, shows that the
* block reaches that state by itself from a supply ramp.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(ibias)=0.6 v(cmfb_out)=0.5 v(cmfb_in)=0.5

* cmfb probe, as in the cmloop bench
vprobe cmfb_in cmfb_out dc 0 ac 0
iprobe 0 cmfb_in dc 0 ac 0

.control
set num_threads=1
* every analysis after the first sets the netlist up again, which takes seconds on an extracted
* netlist, so the operating point comes from the first AC run (plot op1) and both probes share two AC
* runs: the CMFB's injection flips sign between them, so their half sum is the differential probe
* alone and their half difference the CMFB's probe alone
option keepopinfo
save v(outp) v(outn) v(vcm) v(inp) v(inn) v(cmfb_in) v(cmfb_out)

alter @v.xfix.vfp[acmag]=1
alter @v.xfix.vfn[acmag]=1
alter @v.xfix.vfn[acphase]=180
alter vprobe acmag=1
ac lin 1 10 10
let cm_error_mv = 1000*((op1.v(outp) + op1.v(outn))/2 - op1.v(vcm))
let vod = op1.v(outp) - op1.v(outn)
print cm_error_mv

alter vprobe acphase=180
ac lin 1 10 10

* Both loop gains at 10 Hz come from the voltage injection alone. Each break drives only gates, so
* at 10 Hz the current injection of Tian's method changes the reading by under 1e-6 dB; a resistive
* load at cmfb_in, which the block has not, would read high.
let forward = ((ac1.v(inn) - ac1.v(inp)) + (v(inn) - v(inp)))/2
let back = ((ac1.v(outp) - ac1.v(outn)) + (v(outp) - v(outn)))/2
let loopgain = -back/forward
let gain = mag(loopgain)
let gain_db = db(gain)
let sense = real(loopgain)
print gain_db
let forward = (ac1.v(cmfb_in) - v(cmfb_in))/2
let back = (ac1.v(cmfb_out) - v(cmfb_out))/2
let cmfb_loopgain = -back/forward
let cmfb_gain_db = db(cmfb_loopgain)
let cmfb_sense = real(cmfb_loopgain)
print cmfb_gain_db

* The offset is withheld unless the CMFB loop gain at 10 Hz is 20 dB or more with a positive real
* part. A CMFB of the wrong sense can rest at its unstable balance from the nodeset, and its loop
* gain then sits near 180 deg. The common-mode error withholds nothing here, because mismatch moves
* the output common mode of a sound sample by more than 20 mV.
* The offset is also withheld when the differential gain is under 50 dB or that feedback is
* positive, where the balanced operating point would read a small offset.
if cmfb_gain_db ge 20
  if cmfb_sense gt 0
    if gain_db ge 50
      if sense gt 0
        let vos_mv = -1000*ac1.vod*(1 + 1/gain)
        print vos_mv
      end
    end
  end
end
.endc
.end
