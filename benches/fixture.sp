* fixture: the loads, the unity feedback and the loop probe that every bench of the ota includes
*
* | port | meaning |
* | outp, outn | outputs of the block |
* | inp, inn | inputs of the block |
*
* Each load is {cload}. vfp and vfn hold each input at {shift} from the opposite output, so the
* feedback factor is one at every frequency and the input gates load the outputs. The probe injects
* a differential voltage through vfp and vfn and a differential current through ifp and ifn; both
* are off until a bench sets their ac magnitudes. The plus side of each probe, and the node the
* current enters, is the input.
.subckt fixture outp outn inp inn
cloadp outp 0 {cload}
cloadn outn 0 {cload}
vfp inn outp dc {shift} ac 0
vfn inp outn dc {shift} ac 0
ifp 0 inn dc 0 ac 0
ifn 0 inp dc 0 ac 0
.ends fixture
