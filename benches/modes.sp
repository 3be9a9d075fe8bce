COPAL modes: band-pass, high-pass and band-stop against the lowpass, mid code
* =============================================================================
* modes.sp
* Other responses of the three-input biquad
* =============================================================================
.include ../cells/copal.spice
.param code=8
.include copal_fixture.spice

* AC drive of each input: m1 on in1, m2 on in2, m3 on in3, and bs = 1 feeds
* in3 from in1's own source
.param m1=1 m2=0 m3=0 bs=0
X1 vdd 0 in1 in2 in3 out iref code3 code2 code1 code0 pd copal
Vsig src 0 dc {vdd/2} ac {m1}
V2 src2 0 dc {vdd/2} ac {m2}
E3 e3 0 src 0 {bs}
V3 src3 e3 dc {vdd/2*(1-bs)} ac {m3}
Rsrc2 src2 in2 50
Rsrc3 src3 in3 50
Vpd pds 0 0
Iref vref iref 10u
.control
save v(src) v(in1) v(in2) v(in3) v(out)

* lowpass from in1, for the pole fit (the bench's post)
ac dec 100 1e4 1e9
let h = v(out)/v(in1)
wrdata h.dat h

* band-pass from in2
alterparam m1=0
alterparam m2=1
reset
ac dec 400 1e6 1e8
let bp = 20*log10(mag(v(out)/v(in2)))
let slope = deriv(bp)
meas ac bp_peak_db max bp
meas ac fbp when slope=0 cross=1
let bp_peak_mhz = fbp/1e6
echo "bp_peak_mhz = $&bp_peak_mhz"

* high-pass from in3
alterparam m2=0
alterparam m3=1
reset
ac dec 20 1e7 1e9
let hp = 20*log10(mag(v(out)/v(in3)))
meas ac hp_pass_db find hp at=1e8

* band-stop, in1 and in3 from one source
alterparam m3=0
alterparam m1=1
alterparam bs=1
reset
ac dec 400 1e4 1e8
let bsg = 20*log10(mag(v(out)/v(src)))
let slope = deriv(bsg)
meas ac bs_dc find bsg at=1e4
meas ac bs_min min bsg
meas ac fbs when slope=0 cross=1
let bs_notch_db = bs_min - bs_dc
let bs_notch_mhz = fbs/1e6
echo "bs_notch_db = $&bs_notch_db"
echo "bs_notch_mhz = $&bs_notch_mhz"
.endc
.end
