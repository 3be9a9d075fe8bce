COPAL ac_ptat -- out/in1 at a held code with a PTAT reference current: f0, Q (records only)
* benches/ac.sp with the fixture's constant 10 uA replaced by a reference current
* proportional to absolute temperature, 10 uA at 27 C: 7.77 uA at -40 C, 11.93 uA
* at 85 C. The OTA pairs run in weak inversion (gm = Id / (n kT/q)), so a PTAT tail
* holds gm, and f0, against temperature; the constant 10 uA lets gm fall as 1/T.
* f0 and Q: the fitted pole pair of out/in1 (tools/pole.tcl on h.dat).
.include ../cells/copal.spice
.param code=8
.include ../benches/copal_fixture.spice
X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal
Vsig src 0 dc {vdd/2} ac 1
Vpd pds 0 0
* the PTAT reference: temper is the simulation's temperature in C; Viref reads it
Viref vref irefp 0
Biref irefp iref i = 10u*(temper + 273.15)/300.15
.control
save v(in1) v(out) v(iref) i(Viref)
op
let iref_ua = i(Viref)*1e6
let vref_pin = v(iref)
echo "iref_ua = $&iref_ua"
echo "iref_v = $&vref_pin"
ac dec 100 1e4 1e9
let h = v(out)/v(in1)
* the complex response for the pole-pair fit (tools/pole.tcl)
wrdata h.dat h
.endc
.end
