COPAL model_thd -- the model macro: 2 MHz at in1 (vpp), a held code: THD, HD2 and HD3 of out, coherent over two periods after settling (records only)
* benches/thd.sp's tone and measurement on copal_model (model/copal.spice) in place of the
* transistors, with the parameters that the model bench fitted at tt. point.spice, in the
* folder ngspice runs in, is written by tools/records_long.sh: .temp, .param vdd, code and
* vpp, and the fitted parameters' .include. The OSDI models (make model) are loaded by the
* .spiceinit that the script points SPICE_USERINIT_DIR at.
* The model's only large-signal law is each OTA's I = gm vl tanh(vd / vl): odd, so it
* makes HD3 and no HD2 of its own.
* The tone starts from the operating point; 1 us passes before the window, which is
* exactly two periods (1 us), sampled on a uniform 0.25 ns grid. Harmonics 2-7.
.include point.spice
.include ../model/copal.spice
.include ../benches/copal_fixture.spice
X1 vdd 0 in1 0 0 out ipin code3 code2 code1 code0 pd copal_model
* the reference pin's current, read by a 0 V source (the model's bias reads it)
Vmi iref ipin 0
Vsig src 0 dc {vdd/2} sin({vdd/2} {vpp/2} 2e6)
Vpd pds 0 0
Iref vref iref 10u
.control
save v(out)
tran 0.25n 2u 0 0.25n
linearize
* window: samples 4000 .. 7999 of the 0.25 ns grid (1 us .. 2 us)
let w = v(out)[4000,7999]
let tw = time[4000,7999]
let f1 = 2e6
let k = 1
let hsum = 0
while k <= 7
  let a = 2*mean(w*cos(2*pi*k*f1*tw))
  let b = 2*mean(w*sin(2*pi*k*f1*tw))
  let amp = sqrt(a*a + b*b)
  if k = 1
    let a1 = amp
  else
    let hsum = hsum + amp*amp
  end
  if k = 2
    let a2 = amp
  end
  if k = 3
    let a3 = amp
  end
  let k = k + 1
end
let thd_db = 10*log10(hsum) - 20*log10(a1)
let h2_db = 20*log10(a2/a1)
let h3_db = 20*log10(a3/a1)
let a1_mv = a1*1000
echo "fund_mv = $&a1_mv"
echo "h2_db = $&h2_db"
echo "h3_db = $&h3_db"
echo "thd_db = $&thd_db"
.endc
.end
