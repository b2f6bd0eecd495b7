settle: settling of the ota in unity feedback after a 0.4 V differential step

* The feedback sources step in opposite directions and move the differential output from -0.2 V to
* +0.2 V. The final value is the operating point with the sources at their end values, and the block
* has settled when the output stays within 0.1 % of the step (0.4 mV) of it.
.include $ROOT/cells/ota_bench.spice
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
iref vdd ibias dc 2.5u
xdut vdd vss inp inn outp outn vcm ibias cmfb cmfb ota
xfix outp outn inp inn fixture

* Start near the working state, with no nodeset on the outputs. The final value and the start of the
* transient hold each output 0.1 V from vdd/2, and from a nodeset at vdd/2 the extracted block needs
* gmin stepping and about 480 iterations for each of them, against 30 to 90 with none.
.nodeset v(ibias)=0.6 v(cmfb)=0.5

.control
set num_threads=1
save v(outp) v(outn) v(vcm)
op
let cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
print cm_error_mv

let shift = @v.xfix.vfp[dc]
let step = 0.4

* final value
alter @v.xfix.vfp[dc] = shift - step/4
alter @v.xfix.vfn[dc] = shift + step/4
op
let final = v(outp) - v(outn)
let start_p = op1.shift + op1.step/4
let start_n = op1.shift - op1.step/4
let end_p = op1.shift - op1.step/4
let end_n = op1.shift + op1.step/4

alter @v.xfix.vfp[pulse] = [ $&start_p $&end_p 5n 0.1n 0.1n 1 2 ]
alter @v.xfix.vfn[pulse] = [ $&start_n $&end_n 5n 0.1n 0.1n 1 2 ]
* Steps of up to 1 ns read ts_ns within 0.4 % and slew_v_us within 0.8 % of steps of 0.25 ns. The run ends
* 145 ns after the step, which leaves 45 ns past the 100 ns limit to see the output stay in the band.
tran 0.05n 150n 0 1n
let vod = v(outp) - v(outn)
let error = abs(vod - op2.final)
let band = op1.step/1000
meas tran settled when error=band cross=last
meas tran end_error find error at=150n
* the step first divides between the input gates and the loads, so the slew rate is the steepest
* slope from 1 ns after the step
let slope = deriv(vod)
meas tran steepest max slope from=6n to=150n
let slew_v_us = steepest/1e6
print slew_v_us

* the settling time is withheld from a block that rests over 20 mV from vcm, or ends outside the band
let cm_off = abs(op1.cm_error_mv)
if cm_off le 20
  if end_error lt band
    let ts_ns = (settled - 5e-9)*1e9
    print ts_ns
  end
end
.endc
.end
