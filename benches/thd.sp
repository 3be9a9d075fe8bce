COPAL thd -- 2 MHz, 200 mVpp at in1, mid code: THD of out, coherent over two periods after settling
* The tone starts from the operating point; 1 us (12 time constants of the
* slowest pole, and any offset's settle) passes before the window, which is
* exactly two periods (1 us), sampled on a uniform 0.25 ns grid. Harmonics 2-7.
.include ../cells/copal.spice
.param code=8
.include copal_fixture.spice
X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal
Vsig src 0 dc {vdd/2} sin({vdd/2} 0.1 2e6)
Vpd pds 0 0
Iref vref iref 10u
.control
save v(out) v(x1.xcore.cs1) v(x1.xcore.cs2) v(x1.xcore.xbuf1.tail) v(x1.xcore.xdrv.tail)
tran 0.25n 2u 0 0.25n
linearize
* window: samples 4000 .. 7999 of the 0.25 ns grid (1 us .. 2 us)
let w = v(out)[4000,7999]
let tw = time[4000,7999]
let tm1 = vecmin(v(x1.xcore.cs1)[4000,7999])
let tm2 = vecmin(v(x1.xcore.cs2)[4000,7999])
let tm3 = vecmin(v(x1.xcore.xbuf1.tail)[4000,7999])
let tm4 = vecmin(v(x1.xcore.xdrv.tail)[4000,7999])
let tmin = tm1
if tm2 < tmin
  let tmin = tm2
end
if tm3 < tmin
  let tmin = tm3
end
if tm4 < tmin
  let tmin = tm4
end
echo "tail_vds_min = $&tmin"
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
  let k = k + 1
end
let thd_db = 10*log10(hsum) - 20*log10(a1)
let a1_mv = a1*1000
echo "fund_mv = $&a1_mv"
echo "thd_db = $&thd_db"
.endc
.end
