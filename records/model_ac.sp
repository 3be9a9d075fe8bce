COPAL model_ac
* =============================================================================
* model_ac.sp
* Model macro's AC response, constant reference current
* =============================================================================
* point.spice sets .temp, vdd, code and the fitted parameters. It is written into the
* run folder by the long records flow, whose .spiceinit loads the OSDI models.

.include point.spice
.include ../model/copal.spice
.include ../benches/copal_fixture.spice

* -- Model filter and sources ---------------------------------------------------
X1 vdd 0 in1 0 0 out ipin code3 code2 code1 code0 pd copal_model

* The model's bias reads the reference pin's current through this 0 V source.
Vmi iref ipin 0
Vsig src 0 dc {vdd/2} ac 1
Vpd pds 0 0
Iref vref iref 10u

* -- Measurement ----------------------------------------------------------------
.control
save v(in1) v(out)

* response for the pole-pair fit
ac dec 100 1e4 1e9
let h = v(out)/v(in1)
wrdata h.dat h
.endc
.end
