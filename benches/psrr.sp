COPAL psrr: out against a ripple on vdd, mid code
* =============================================================================
* psrr.sp
* Supply rejection at 100 kHz, 1 MHz and 10 MHz
* =============================================================================
.include ../cells/copal.spice
.param code=8
.include copal_fixture.spice

* ripple source in series with the macro's supply pin
Vrip vddm vdd dc 0 ac 1
X1 vddm 0 in1 0 0 out iref code3 code2 code1 code0 pd copal
Vsig src 0 dc {vdd/2} ac 0
Vpd pds 0 0
Iref vref iref 10u
.control
save v(out)
ac dec 20 1e4 1e8

* rejection in dB, out against the 1 V ripple
let rej = -20*log10(mag(v(out)))
meas ac r100k find rej at=1e5
meas ac r1m find rej at=1e6
meas ac r10m find rej at=1e7
echo "psrr_100k_db = $&r100k"
echo "psrr_db = $&r1m"
echo "psrr_10m_db = $&r10m"
.endc
.end
