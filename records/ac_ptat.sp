COPAL ac_ptat
* =============================================================================
* ac_ptat.sp
* AC response with a PTAT reference current
* =============================================================================
* The OTA pairs run in weak inversion (gm = Id / (n kT/q)), so a reference current
* proportional to absolute temperature holds gm, and f0, against temperature.

.include ../cells/copal.spice
.param code=8
.include ../benches/copal_fixture.spice

* -- Filter and sources --------------------------------------------------------
X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal
Vsig src 0 dc {vdd/2} ac 1
Vpd pds 0 0

* PTAT reference, 10 uA at 27 C
Viref vref irefp 0
Biref irefp iref i = 10u*(temper + 273.15)/300.15

* -- Measurement ----------------------------------------------------------------
.control
save v(in1) v(out) v(iref) i(Viref)

* reference current and pin
op
let iref_ua = i(Viref)*1e6
let vref_pin = v(iref)
echo "iref_ua = $&iref_ua"
echo "iref_v = $&vref_pin"

* response for the pole-pair fit
ac dec 100 1e4 1e9
let h = v(out)/v(in1)
wrdata h.dat h
.endc
.end
