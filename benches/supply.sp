supply: start-up and supply current of the ota from a supply ramp, with no .nodeset or .ic

* vdd ramps from 0 in 10 us; ibias and vcm ramp from 20 to 30 us; the figures are read at 70 us.
* ibias comes through a PMOS mirror from an ideal reference into the mirror's diode, so the pin of a
* block that has not started stays below vdd. idd_ua counts the mirror's diode current too, and
* ibias_ua is the current that the copy delivers.
* The input common mode is vdd/2 + shift, with shift from the chosen point (cells/ota_bench.spice).
.include $ROOT/cells/ota_bench.spice
.param reference=2.5u
.include $ROOT/benches/fixture.sp

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vcm vcm 0 pwl(0 0 20u 0 30u {vdd/2})
iref gate 0 pwl(0 0 20u 0 30u {reference})
xdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1
xcopy feed gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1
vfeed feed ibias dc 0
xdut vdd vss inp inn outp outn vcm ibias cmfb cmfb ota
xfix outp outn inp inn fixture

.control
set num_threads=1
* Steps of up to 1 us need the tighter reltol. At the default reltol the currents read at 70 us move by
* up to 0.06 % from those of 0.1 us steps, and at 1e-4 by under 0.01 %.
option reltol=1e-4
save v(outp) v(outn) v(vcm) i(vdd) i(vfeed)
tran 1u 70u
meas tran idd find i(vdd) at=70u
meas tran feed find i(vfeed) at=70u
meas tran out_p find v(outp) at=70u
meas tran out_n find v(outn) at=70u
meas tran common find v(vcm) at=70u
let cm_error_mv = 1000*((out_p + out_n)/2 - common)
let ibias_ua = 1e6*feed
print cm_error_mv
print ibias_ua

* largest common-mode and differential errors over the last 10 us, so that neither a block latched
* at the rails with its common mode near vcm nor one that oscillates is read at a lucky instant
let cm_dev = abs((v(outp) + v(outn))/2 - v(vcm))
let dm_dev = abs(v(outp) - v(outn))
meas tran cm_worst max cm_dev from=60u to=70u
meas tran dm_worst max dm_dev from=60u to=70u
let cm_worst_mv = 1000*cm_worst
let dm_worst_mv = 1000*dm_worst
print cm_worst_mv
print dm_worst_mv

* the supply current is withheld when the outputs sit over 20 mV from vcm or from each other
if cm_worst_mv le 20
  if dm_worst_mv le 20
    let idd_ua = -1e6*idd
    print idd_ua
  end
end
.endc
.end
