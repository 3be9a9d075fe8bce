* =============================================================================
* func_body.spice
* Body of the decks that run the 2 MHz and 200 MHz tones
* =============================================================================
.param code=8
.include copal_fixture.spice
X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal

* equal 50 mV tones at 2 MHz and 200 MHz, behind 50 ohm
Vsig src mid dc 0 sin(0 0.05 2e6)
Vhf mid 0 dc {vdd/2} sin({vdd/2} 0.05 200e6)
Vpd pds 0 0
Iref vref iref 10u
.control
save v(out) v(in1)
tran 50p 2u 0 50p
linearize

* window 1 us to 2 us: two periods of 2 MHz, 200 of 200 MHz
let w = v(out)[20000,39999]
let u = v(in1)[20000,39999]
let tw = time[20000,39999]

* tone amplitudes by a coherent DFT
let ao = 2*sqrt(mean(w*cos(2*pi*2e6*tw))^2 + mean(w*sin(2*pi*2e6*tw))^2)
let ai = 2*sqrt(mean(u*cos(2*pi*2e6*tw))^2 + mean(u*sin(2*pi*2e6*tw))^2)
let ah = 2*sqrt(mean(w*cos(2*pi*200e6*tw))^2 + mean(w*sin(2*pi*200e6*tw))^2)

* 2 MHz gain in1 to out, and 200 MHz below 2 MHz at out
let pass_db = 20*log10(ao/ai)
let rej_db = 20*log10(ao/ah)
echo "pass_db = $&pass_db"
echo "rej_db = $&rej_db"
.endc
