cmloop: common-mode feedback loop of the ota, broken between cmfb_out and cmfb_in, by Tian's double injection

* The fixture holds each input at shift from the opposite output (benches/fixture.sp), so the input
* common mode is vdd/2 + shift, with shift from the chosen point (cells/ota_bench.spice).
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
.include $ROOT/benches/cmprobe.sp
.end
