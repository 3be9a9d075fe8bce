COPAL thd: a 2 MHz tone at in1, mid code
* =============================================================================
* thd.sp
* THD, HD2 and HD3 at the output
* =============================================================================
.include ../cells/copal.spice
.param code=8

* amplitude in Vpp; the THD record sets it with --at vpp=VALUE
.param vpp=0.2
.include copal_fixture.spice
X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal
Vsig src 0 dc {vdd/2} sin({vdd/2} {vpp/2} 2e6)
Vpd pds 0 0
Iref vref iref 10u
.control
save v(out)
tran 0.25n 2u 0 0.25n
linearize

* The window starts after 1 us, about 12 time constants of the slowest pole,
* and spans exactly two periods on the uniform 0.25 ns grid (samples 4000 to
* 7999).
let w = v(out)[4000,7999]
let tw = time[4000,7999]

* harmonics 1 to 7 by a coherent DFT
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
