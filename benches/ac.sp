COPAL ac: out/in1 at mid code
* =============================================================================
* ac.sp
* Pole pair, DC gain and output offset
* =============================================================================
.include ../cells/copal.spice
.param code=8
.include copal_fixture.spice
X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal
Vsig src 0 dc {vdd/2} ac 1
Vpd pds 0 0
Iref vref iref 10u
.control
save v(in1) v(out) v(iref)

* operating point
op
* The output's DC offset matters because a zero-IF receiver takes it straight
* to its ADC.
let offset_mv = (v(out) - v(in1))*1e3
let vref_pin = v(iref)
echo "offset_mv = $&offset_mv"
echo "iref_v = $&vref_pin"

* response and DC gain
ac dec 100 1e4 1e9
let h = v(out)/v(in1)
let mg = mag(h)
meas ac m0 find mg at=1e4
let dc_db = 20*log10(m0)
echo "dc_gain_db = $&dc_db"

* complex response for the pole fit (the bench's post)
wrdata h.dat h

* dB and degrees for the plot
let db = 20*log10(mg)
let ph = cph(h)*180/pi
wrdata response.dat db ph
.endc
.end
