* cmprobe: Tian's double injection between cmfb_out and cmfb_in, and the figures read from it, for the
* cmloop and cmheld benches
*
* vprobe's plus side and the injected current are both on cmfb_in, the gates of the correction
* devices; the CMFB diode drives cmfb_out. Printed: cm_error_mv, dc_gain_db (the loop gain at 10 Hz),
* ugf_mhz and pm_deg.
vprobe cmfb_in cmfb_out dc 0 ac 1
iprobe 0 cmfb_in dc 0 ac 0

.control
set num_threads=1
* the operating point comes from the first AC run (plot op1), as in the loop bench
option keepopinfo
save v(outp) v(outn) v(vcm) v(cmfb_in) i(vprobe)

* voltage injection
ac dec 3 10 1g
let cm_error_mv = 1000*((op1.v(outp) + op1.v(outn))/2 - op1.v(vcm))
print cm_error_mv
let a = v(cmfb_in)
let b = i(vprobe)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 3 10 1g
let c = v(cmfb_in)
let d = i(vprobe)

* T = -1/(1 - 1/(2(bc - ad) + a + d)), with a, b from the voltage run and c, d from the current run
let loopgain = -1/(1 - 1/(2*(ac1.b*c - ac1.a*d) + ac1.a + d))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac dc_gain_db find gain_db at=10
meas ac phase_sense find phase_deg at=100k
* the phase is unwrapped from 10 Hz, where it can start near +180 or -180 deg on an extracted block
* with the inputs held (below), so it is read modulo 360 deg: at 100 kHz within [-180, 180)
let phase_sense = phase_sense - 360*floor((phase_sense + 180)/360)

* unity crossing
.include $ROOT/benches/crossing.sp
print dc_gain_db
if ugf gt 0
  let ugf_mhz = ugf/1e6
  print ugf_mhz
end

* the phase margin is withheld when the outputs sit over 20 mV from vcm, or when the loop's phase at
* 100 kHz is not between 0 and -180 deg: a CMFB of the wrong sense can rest at its unstable balance
* from the nodeset. The sense is read above the loop's first pole and not at 10 Hz, because with the
* inputs held the open differential path of an extracted block adds to the loop gain there
let cm_off = abs(ac1.cm_error_mv)
let phase_off = abs(phase_sense + 90)
if cm_off le 20
  if phase_off lt 90
    if ugf gt 0
      let pm_deg = 180 + phase_at_ugf
      print pm_deg
    end
  end
end
.endc
