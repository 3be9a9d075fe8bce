COPAL power -- supply power, enabled, mid code, from a transient; iref excluded (it has its own supply)
* Also prints the iref pin voltage (the reference's headroom) and the mean current.
.include ../cells/copal.spice
.param code=8
.include copal_fixture.spice
X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal
Vsig src 0 dc {vdd/2}
Vpd pds 0 0
Iref vref iref 10u
.control
save i(Vdd) v(vdd) v(iref)
tran 1n 2u
meas tran idd avg i(Vdd) from=1u to=2u
meas tran viref avg v(iref) from=1u to=2u
* the supply voltage as a vector (the .param vdd is not visible in .control)
meas tran vsup avg v(vdd) from=1u to=2u
let p_mw = -idd*vsup*1e3
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
echo "p_mw = $&p_mw"
echo "iref_v = $&viref"
.endc
.end
