supply: start-up and supply current of the ota from a supply ramp, with no .nodeset or .ic

* vdd ramps from 0 in 10 us; ibias and vcm ramp from 20 to 30 us; the figures are read at 70 us.
* ibias comes through a PMOS mirror from an ideal reference into the mirror's diode, so the pin of a
* block that has not started stays below vdd. idd_ua counts the mirror's diode current too.
.param shift=-0.37
.param reference=2.5u
.include $ROOT/benches/fixture.sp

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vcm vcm 0 pwl(0 0 20u 0 30u {vdd/2})
iref gate 0 pwl(0 0 20u 0 30u {reference})
xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1
xcopy ibias gate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1
xdut vdd vss inp inn outp outn vcm ibias cmfb cmfb ota
xfix outp outn inp inn fixture

.control
set num_threads=1
tran 0.1u 70u
meas tran idd find i(vdd) at=70u
meas tran out_p find v(outp) at=70u
meas tran out_n find v(outn) at=70u
meas tran common find v(vcm) at=70u
let cm_error_mv = 1000*((out_p + out_n)/2 - common)
print cm_error_mv

* the supply current is withheld when the outputs end over 20 mV from vcm
let cm_off = abs(cm_error_mv)
if cm_off le 20
  let idd_ua = -1e6*idd
  print idd_ua
end
.endc
.end
