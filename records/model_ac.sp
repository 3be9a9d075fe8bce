COPAL model_ac -- the model macro's out/in1 at a held code, the fixture's constant 10 uA: f0, Q (records only)
* benches/ac.sp's measurement on copal_model (model/copal.spice) in place of the transistors,
* with the parameters that the model bench fitted at tt. point.spice, in the folder ngspice
* runs in, is written by tools/records_long.sh: .temp, .param vdd and code, and the fitted
* parameters' .include. The OSDI models (make model) are loaded by the .spiceinit that the
* script points SPICE_USERINIT_DIR at.
* f0: where the phase of out/in1 first crosses -90 degrees going down.
* Q = |H(f0)| / |H(0)| (H(0) read at 10 kHz, far below f0).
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
let mg = mag(h)
let ph = cph(h)*180/pi
meas ac f0 when ph=-90 fall=1
meas ac mf0 find mg when ph=-90 fall=1
meas ac m0 find mg at=1e4
let f0_mhz = f0/1e6
let q = mf0/m0
echo "f0_mhz = $&f0_mhz"
echo "q = $&q"
.endc
.end
