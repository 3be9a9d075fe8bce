COPAL enable: a receive slot, enabled, powered down 2 us, enabled again
* =============================================================================
* enable.sp
* Settling after enable, clamp error and release
* =============================================================================
.include ../cells/copal.spice
.param code=8
.include copal_fixture.spice
X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal
Vsig src 0 dc {vdd/2}

* enabled to 1 us, pd high and iref off to 3 us, then enabled
Vpd pds 0 pwl(0 0 1u 0 1.0002u {vdd} 3u {vdd} 3.0002u 0)
Iref vref iref pwl(0 10u 1u 10u 1.0002u 0 3u 0 3.0002u 10u)
.control
save v(out) v(in1) v(x1.rel) v(pd)

* The final level is the enabled filter's operating point, not the run's own
* tail, so that a filter stuck at some other level after the slot fails.
op
let vop = v(out)
set vdc = "$&vop"
tran 0.5n 6u 0 0.5n
let vfinal = $vdc

* out and in1 at the slot's end, and the run's own tail against the DC level
meas tran vslot find v(out) at=2.999u
meas tran vin find v(in1) at=2.999u
meas tran vtail avg v(out) from=5.5u to=6u

* last exit from a 2 mV band after the edge, 0 if out never left it
let err = abs(v(out) - vfinal)
let after = time gt 3u
let tlast = vecmax(time * (err gt 2m) * after)
let t_us = (tlast - 3u)*1e6
if tlast < 3u
  let t_us = 0
end

* rel's rise after the edge
meas tran trel when v(x1.rel)=0.9 rise=1 td=3u

* out's largest departure from in1 between the edge and the release
let closed = (time gt 3u) * (time lt trel)
let dip_mv = vecmax(abs(v(out) - v(in1)) * closed)*1e3

* figures
let rel_ns = (trel - 3u)*1e9
let slot_mv = (vslot - vin)*1e3
let tail_mv = (vtail - vfinal)*1e3
echo "out_final_v = $&vfinal"
echo "tail_err_mv = $&tail_mv"
echo "clamp_out_mv = $&slot_mv"
echo "rel_ns = $&rel_ns"
echo "wake_dip_mv = $&dip_mv"
echo "t_us = $&t_us"

* waveforms for the plot: time, in1, out, pd, rel
set wr_singlescale
wrdata enable_wave.dat v(in1) v(out) v(pd) v(x1.rel)
.endc
.end
