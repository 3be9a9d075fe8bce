COPAL pd -- power-down supply current: pd = 1, iref off, mean I(vdd) after 2 us, from a transient
.include ../cells/copal.spice
.param code=8
.include copal_fixture.spice
X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal
Vsig src 0 dc {vdd/2}
Vpd pds 0 {vdd}
Iref vref iref 0
.control
save i(Vdd) v(out) v(in1)
tran 10n 4u
meas tran idd avg i(Vdd) from=2u to=4u
meas tran vout avg v(out) from=2u to=4u
meas tran vin avg v(in1) from=2u to=4u
let i_ua = -idd*1e6
let clamp_mv = (vout - vin)*1e3
echo "i_ua = $&i_ua"
echo "out_minus_in1_mv = $&clamp_mv"
.endc
.end
