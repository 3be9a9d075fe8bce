COPAL model_ac -- the model macro's out/in1 at a held code, the fixture's constant 10 uA: f0, Q (records only)
* benches/ac.sp's measurement on copal_model (model/copal.spice) in place of the transistors,
* with the parameters that the model bench fitted at tt. point.spice, in the folder ngspice
* runs in, is written by tools/records_long.sh: .temp, .param vdd and code, and the fitted
* parameters' .include. The OSDI models (make model) are loaded by the .spiceinit that the
* script points SPICE_USERINIT_DIR at.
* f0 and Q: the fitted pole pair of out/in1 (tools/pole.tcl on h.dat).
.include point.spice
.include ../model/copal.spice
.include ../benches/copal_fixture.spice
X1 vdd 0 in1 0 0 out ipin code3 code2 code1 code0 pd copal_model
* the reference pin's current, read by a 0 V source (the model's bias reads it)
Vmi iref ipin 0
Vsig src 0 dc {vdd/2} ac 1
Vpd pds 0 0
Iref vref iref 10u
.control
save v(in1) v(out)
ac dec 100 1e4 1e9
let h = v(out)/v(in1)
* the complex response for the pole-pair fit (tools/pole.tcl)
wrdata h.dat h
.endc
.end
