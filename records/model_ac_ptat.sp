COPAL model_ac_ptat
* =============================================================================
* model_ac_ptat.sp
* Model macro's AC response, PTAT reference current
* =============================================================================
* point.spice sets .temp, vdd, code and the fitted parameters. It is written into the
* run folder by the long records flow, whose .spiceinit loads the OSDI models.
* The model's Gm carries temperature only through its fitted exponent xt.

.include point.spice
.include ../model/copal.spice
.include ../benches/copal_fixture.spice

* -- Model filter and sources ---------------------------------------------------
X1 vdd 0 in1 0 0 out ipin code3 code2 code1 code0 pd copal_model

* The model's bias reads the reference pin's current through this 0 V source.
Vmi iref ipin 0
Vsig src 0 dc {vdd/2} ac 1
Vpd pds 0 0

* PTAT reference, 10 uA at 27 C
Viref vref irefp 0
Biref irefp iref i = 10u*(temper + 273.15)/300.15

* -- Measurement ----------------------------------------------------------------
.control
save v(in1) v(out) i(Vmi) i(Viref)

* reference current
op
let iref_ua = i(Viref)*1e6
echo "iref_ua = $&iref_ua"

* response for the pole-pair fit
ac dec 100 1e4 1e9
let h = v(out)/v(in1)
wrdata h.dat h
.endc
.end
