COPAL power: supply power enabled, mid code
* =============================================================================
* power.sp
* Supply current, power and reference pin voltage
* =============================================================================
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

* means over the second microsecond; iref has its own supply
meas tran idd avg i(Vdd) from=1u to=2u
meas tran viref avg v(iref) from=1u to=2u

* The supply is measured as a vector because .param vdd is not visible in
* .control.
meas tran vsup avg v(vdd) from=1u to=2u
let p_mw = -idd*vsup*1e3
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
echo "p_mw = $&p_mw"
echo "iref_v = $&viref"
.endc
.end
