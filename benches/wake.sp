COPAL wake: the 2 MHz tone through a power-down slot
* =============================================================================
* wake.sp
* Passband gain after a power-down slot, mid code
* =============================================================================
.include ../cells/copal.spice
.param code=8
.include copal_fixture.spice
X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal

* 50 mV at 2 MHz, behind 50 ohm
Vsig src 0 dc {vdd/2} sin({vdd/2} 0.05 2e6)

* enabled to 0.5 us, pd high and iref off to 2 us, then enabled
Vpd pds 0 pwl(0 0 0.5u 0 0.5002u {vdd} 2u {vdd} 2.0002u 0)
Iref vref iref pwl(0 10u 0.5u 10u 0.5002u 0 2u 0 2.0002u 10u)
.control
save v(out) v(in1)
tran 0.5n 4u 0 0.5n
linearize

* window 3 us to 4 us, from 1 us after the enable edge: two periods
let w = v(out)[6000,7999]
let u = v(in1)[6000,7999]
let tw = time[6000,7999]

* tone amplitudes by a coherent DFT
let ao = 2*sqrt(mean(w*cos(2*pi*2e6*tw))^2 + mean(w*sin(2*pi*2e6*tw))^2)
let ai = 2*sqrt(mean(u*cos(2*pi*2e6*tw))^2 + mean(u*sin(2*pi*2e6*tw))^2)

* 2 MHz gain in1 to out
let pass_db = 20*log10(ao/ai)
echo "pass_db = $&pass_db"
.endc
.end
