COPAL pd: power-down from operation, a 2 us slot
* =============================================================================
* pd.sp
* Power-down current and clamp error
* =============================================================================
.include ../cells/copal.spice
.param code=8
.include copal_fixture.spice
X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal
Vsig src 0 dc {vdd/2}

* enabled to 1 us, then pd high and iref off
Vpd pds 0 pwl(0 0 1u 0 1.0002u {vdd})
Iref vref iref pwl(0 10u 1u 10u 1.0002u 0)
.control
save i(Vdd) v(out) v(in1) v(x1.xcore.z1)
tran 1n 3u 0 1n

* mean supply current over the slot's last 0.5 us
meas tran idd avg i(Vdd) from=2.5u to=3u
let i_ua = -idd*1e6

* clamp error of z1 and out at the slot's end
let nend = length(time) - 1
let z1_mv = (v(x1.xcore.z1)[nend] - v(in1)[nend])*1e3
let out_mv = (v(out)[nend] - v(in1)[nend])*1e3
echo "i_ua = $&i_ua"
echo "clamp_z1_mv = $&z1_mv"
echo "clamp_out_mv = $&out_mv"
.endc
.end
