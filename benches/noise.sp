noise: input-referred noise of the ota in unity feedback

* vin in series with the inn side of the feedback is the differential input that the noise is referred to
.include $ROOT/cells/ota_bench.spice
.include $ROOT/benches/fixture.sp

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
iref vdd ibias dc 2.5u
xdut vdd vss inp inn outp outn vcm ibias cmfb cmfb ota
xfix outp outn inp fed fixture
vin inn fed dc 0 ac 1

* start near the working state
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(ibias)=0.6 v(cmfb)=0.5

.control
set num_threads=1
* ngspice has no noise analysis with KLU
option sparse
* the operating point comes from the noise run (plot op1), as in the loop bench
option keepopinfo

* the noise from 1 Hz to 20 MHz, whose point at 1 MHz gives the density
noise v(outp,outn) vin dec 10 1 20meg
let cm_error_mv = 1000*((op1.v(outp) + op1.v(outn))/2 - op1.v(vcm))
print cm_error_mv
let vn_total_uv = 1e6*noise2.inoise_total
print vn_total_uv

* withheld from a block whose outputs rest over 20 mV from vcm
let cm_off = abs(cm_error_mv)
if cm_off le 20
  let at_1mhz = abs(log10(real(noise1.frequency)) - 6) lt 0.01
  let vn_1mhz_nv = 1e9*vecmax(at_1mhz*noise1.inoise_spectrum)
  print vn_1mhz_nv
end
.endc
.end
