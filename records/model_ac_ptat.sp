COPAL model_ac_ptat -- the model macro's out/in1 at a held code, a PTAT reference current: f0, Q (records only)
* records/ac_ptat.sp's reference current and measurement on copal_model (model/copal.spice)
* in place of the transistors: 10 uA (temper + 273.15) / 300.15, so 10 uA at 27 C. The
* model's bias reads the pin's current, so its tails follow it; its Gm carries temperature
* only through the fitted exponent xt. point.spice, in the folder ngspice runs in, is
* written by tools/records_long.sh: .temp, .param vdd and code, and the fitted parameters'
* .include. The OSDI models (make model) are loaded by the .spiceinit that the script
* points SPICE_USERINIT_DIR at.
* f0 and Q: the fitted pole pair of out/in1 (tools/pole.tcl on h.dat).
.include point.spice
.include ../model/copal.spice
.include ../benches/copal_fixture.spice
X1 vdd 0 in1 0 0 out ipin code3 code2 code1 code0 pd copal_model
* the reference pin's current, read by a 0 V source (the model's bias reads it)
Vmi iref ipin 0
Vsig src 0 dc {vdd/2} ac 1
Vpd pds 0 0
* the PTAT reference: temper is the simulation's temperature in C; Viref reads it
Viref vref irefp 0
Biref irefp iref i = 10u*(temper + 273.15)/300.15
.control
save v(in1) v(out) i(Vmi) i(Viref)
op
let iref_ua = i(Viref)*1e6
echo "iref_ua = $&iref_ua"
ac dec 100 1e4 1e9
let h = v(out)/v(in1)
* the complex response for the pole-pair fit (tools/pole.tcl)
wrdata h.dat h
.endc
.end
