COPAL noise: output noise, 1 kHz to 20 MHz, mid code
* =============================================================================
* noise.sp
* Integrated output noise
* =============================================================================
.include ../cells/copal.spice
.param code=8
.include copal_fixture.spice
X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal
Vsig src 0 dc {vdd/2} ac 1
Vpd pds 0 0
Iref vref iref 10u
.control
* KLU breaks .noise, so the deck keeps the default solver.
noise v(out) Vsig dec 20 1k 20Meg

* density for the plot: f, V/sqrt(Hz)
setplot noise1
wrdata noise_spectrum.dat onoise_spectrum

* integrated noise
setplot noise2
let vn_uv = onoise_total*1e6
echo "vn_uv = $&vn_uv"
.endc
.end
