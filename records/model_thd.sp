COPAL model_thd
* =============================================================================
* model_thd.sp
* Model macro's distortion of a 2 MHz tone
* =============================================================================
* point.spice sets .temp, vdd, code, vpp and the fitted parameters. It is written into
* the run folder by the long records flow, whose .spiceinit loads the OSDI models.
* The model's only large-signal law, each OTA's I = gm vl tanh(vd / vl), is odd, so it
* makes HD3 and no HD2 of its own.

.include point.spice
.include ../model/copal.spice
.include ../benches/copal_fixture.spice

* -- Model filter and sources ---------------------------------------------------
X1 vdd 0 in1 0 0 out ipin code3 code2 code1 code0 pd copal_model

* The model's bias reads the reference pin's current through this 0 V source.
Vmi iref ipin 0
Vsig src 0 dc {vdd/2} sin({vdd/2} {vpp/2} 2e6)
Vpd pds 0 0
Iref vref iref 10u

* -- Measurement ----------------------------------------------------------------
.control
save v(out)

* The tone starts from the operating point and settles for 1 us. The window is then
* exactly two periods on a uniform 0.25 ns grid, so the harmonics are coherent.
tran 0.25n 2u 0 0.25n
linearize
let w = v(out)[4000,7999]
let tw = time[4000,7999]

* harmonics 1 to 7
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

* figures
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
