COPAL ac -- out/in1 at mid code: f0, Q, dc gain, and the output's DC offset from in1
* f0: where the phase of out/in1 first crosses -90 degrees going down.
* Q = |H(f0)| / |H(0)| (H(0) read at 10 kHz, far below f0).
.include ../cells/copal.spice
.param code=8
.include copal_fixture.spice
X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal
Vsig src 0 dc {vdd/2} ac 1
Vpd pds 0 0
Iref vref iref 10u
.control
save v(in1) v(out) v(iref)
op
* the output's DC offset: a zero-IF receiver takes it straight to its ADC
let offset_mv = (v(out) - v(in1))*1e3
let vref_pin = v(iref)
echo "offset_mv = $&offset_mv"
echo "iref_v = $&vref_pin"
ac dec 100 1e4 1e9
let h = v(out)/v(in1)
let mg = mag(h)
let ph = cph(h)*180/pi
meas ac f0 when ph=-90 fall=1
meas ac mf0 find mg when ph=-90 fall=1
meas ac m0 find mg at=1e4
let f0_mhz = f0/1e6
let q = mf0/m0
let dc_db = 20*log10(m0)
echo "f0_mhz = $&f0_mhz"
echo "q = $&q"
echo "dc_gain_db = $&dc_db"
* the response for the plot (tools/plot_response.gp): f, dB, f, degrees
let db = 20*log10(mg)
wrdata response.dat db ph
.endc
.end
