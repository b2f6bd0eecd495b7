cmheld: common-mode feedback loop of the ota with its inputs held by DC sources, broken between cmfb_out and cmfb_in, by Tian's double injection

* The inputs are held at vdd/2 + shift, with shift from the chosen point (cells/ota_bench.spice),
* and each output carries cload alone: no feedback network passes the output common mode back to
* the inputs, as with sources that drive the inputs. The differential output is open loop; without
* mismatch it rests within a millivolt of balance.
.include $ROOT/cells/ota_bench.spice

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
iref vdd ibias dc 2.5u
xdut vdd vss inp inn outp outn vcm ibias cmfb_out cmfb_in ota
vinp inp 0 {vdd/2 + shift}
vinn inn 0 {vdd/2 + shift}
cloadp outp 0 {cload}
cloadn outn 0 {cload}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(ibias)=0.6 v(cmfb_out)=0.5 v(cmfb_in)=0.5
.include $ROOT/benches/cmprobe.sp
.end
