cmloop: common-mode feedback loop of the ota, broken between cmfb_out and cmfb_in, by Tian's double injection

* vprobe's plus side and the injected current are both on cmfb_in, the gates of the correction
* devices; the CMFB diode drives cmfb_out. The input common mode is vdd/2 + shift,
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
vprobe cmfb_in cmfb_out dc 0 ac 1
iprobe 0 cmfb_in dc 0 ac 0

.control
set num_threads=1
op
let cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
print cm_error_mv

* voltage injection
ac dec 40 1 1g
let a = v(cmfb_in)
let b = i(vprobe)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
let c = v(cmfb_in)
let d = i(vprobe)

* T = -1/(1 - 1/(2(bc - ad) + a + d)), with a, b from the voltage run and c, d from the current run
let loopgain = -1/(1 - 1/(2*(ac1.b*c - ac1.a*d) + ac1.a + d))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac dc_gain_db find gain_db at=10
meas ac phase_low find phase_deg at=10
* a loop without a unity crossing leaves ugf at -1, and ugf_mhz and pm_deg are then not printed, so the
* rows fail on a missing figure and the run is not voided
let ugf = -1
meas ac ugf when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg when gain_db=0 fall=1
print dc_gain_db
if ugf gt 0
  let ugf_mhz = ugf/1e6
  print ugf_mhz
end

* the phase margin is withheld when the outputs sit over 20 mV from vcm, or when the loop gain is not
* near 0 deg at 10 Hz: a CMFB of the wrong sense can rest at its unstable balance from the nodeset
let cm_off = abs(op1.cm_error_mv)
let phase_off = abs(phase_low)
if cm_off le 20
  if phase_off lt 90
    if ugf gt 0
      let pm_deg = 180 + phase_at_ugf
      print pm_deg
    end
  end
end
.endc
.end
