COPAL enable -- pd falls at 1 us and iref restarts at the same edge; time from the edge to out's last exit from a 2 mV band around its final level
* The final DC level is out's mean over the last 0.5 us of a 4 us run (3 us after the edge).
.include ../cells/copal.spice
.param code=8
.include copal_fixture.spice
X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal
Vsig src 0 dc {vdd/2}
Vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
Iref vref iref pwl(0 0 1u 0 1.0002u 10u)
.control
save v(out) v(x1.rel)
tran 0.5n 4u 0 0.5n
meas tran vfinal avg v(out) from=3.5u to=4u
let err = abs(v(out) - vfinal)
* the last time out lay outside the band (0 if it never left it)
let tlast = vecmax(time * (err gt 2m))
let t_us = (tlast - 1u)*1e6
if tlast < 1u
  let t_us = 0
end
meas tran trel when v(x1.rel)=0.9 rise=1
let rel_ns = (trel - 1u)*1e9
echo "out_final_v = $&vfinal"
echo "rel_ns = $&rel_ns"
echo "t_us = $&t_us"
.endc
.end
