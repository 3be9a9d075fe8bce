COPAL stb: loop gain of BUF1 and DRV by Tian's probe
* =============================================================================
* stb.sp
* Phase margin of each unity-gain buffer
* =============================================================================
.param code=8
.include copal_fixture.spice
Vsig src 0 dc {vdd/2} ac 0
Vpd pds 0 0
Iref vref iref 10u
XB vdd 0 iref code3 code2 code1 code0 pd vbt vbb pdb rel copal_bias
XC vdd 0 in1 0 0 out fb2 w1 fb1 vbt vbb pdb rel copal_core

* Each loop is broken at the buffer's feedback input: Vp (0 V) in series from
* the output to fb, Ip injecting into the output. All are off until the control
* block turns one on.
Vp1 fb1 w1 dc 0 ac 0
Ip1 0 w1 dc 0 ac 0
Vp2 fb2 out dc 0 ac 0
Ip2 0 out dc 0 ac 0
.control
save v(w1) v(fb1) v(out) v(fb2) i(Vp1) i(Vp2)

* Two AC runs a loop, voltage then current injection:
*   Tv = -v(output)/v(fb),  Ti = (1 + i(Vp)) / (-i(Vp)),
*   T  = (Tv Ti - 1) / (Tv + Ti + 2)

* BUF1
alter Vp1 ac = 1
ac dec 50 1e4 2e10
let tv = -v(w1)/v(fb1)
alter Vp1 ac = 0
alter Ip1 ac = 1
ac dec 50 1e4 2e10
let ti = (1 + i(Vp1))/(-i(Vp1))
let t1 = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
alter Ip1 ac = 0

* DRV
alter Vp2 ac = 1
ac dec 50 1e4 2e10
let tv = -v(out)/v(fb2)
alter Vp2 ac = 0
alter Ip2 ac = 1
ac dec 50 1e4 2e10
let ti = (1 + i(Vp2))/(-i(Vp2))
let t2 = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let t1 = ac2.t1

* BUF1's probe leaves the biquad's loop closed through w1, so its T rises
* through 0 dB near f0 before it falls through 0 dB at the buffer's own
* crossing. The margin is therefore the least distance from -180 degrees over
* every 0 dB crossing, and a loop must end below 0 dB with a downward crossing
* inside the sweep, or no margin is printed.
* margins: every 0 dB crossing, phase interpolated in |T|
let pms = vector(2)
let ok = vector(2)
let flast = vector(2)
let loop = 0
while loop < 2
  if loop = 0
    let mg = mag(t1)
    let ph = cph(t1)*180/pi
  else
    let mg = mag(t2)
    let ph = cph(t2)*180/pi
  end
  let n = length(mg)
  let i = 1
  let pm = 1000
  let ndown = 0
  let fdown = 0
  while i < n
    let m1 = mg[i-1]
    let m2 = mg[i]
    if (m1 - 1)*(m2 - 1) <= 0
      if m1 <> m2
        let fr = (1 - m1)/(m2 - m1)
        let p = ph[i-1] + fr*(ph[i] - ph[i-1])
        let d = p + 180
        while d > 180
          let d = d - 360
        end
        while d < -180
          let d = d + 360
        end
        if abs(d) < pm
          let pm = abs(d)
        end
        let fa = real(frequency[i-1])
        let fb = real(frequency[i])
* crossing frequency in log f, as the phase in |T|
        let fc = fa*exp(fr*ln(fb/fa))/1e6
        if m1 > m2
          let ndown = ndown + 1
          let fdown = fc
        end
        echo loop $&loop: 0 dB crossing near $&fc MHz, phase $&p deg, margin $&d deg
      end
    end
    let i = i + 1
  end
  let pms[loop] = pm
  let flast[loop] = fdown
  let ok[loop] = (ndown ge 1) and (mg[n-1] lt 1)
  let loop = loop + 1
end

* figures, only when both loops have their own crossing
let pm_buf1 = pms[0]
let pm_drv = pms[1]
let f1_last = flast[0]
let f2_last = flast[1]
let allok = ok[0] and ok[1]
if allok
  let pm_deg = vecmin(pms)
  echo "pm_buf1_deg = $&pm_buf1"
  echo "pm_drv_deg = $&pm_drv"
  echo "buf1_last_crossing_mhz = $&f1_last"
  echo "drv_last_crossing_mhz = $&f2_last"
  echo "pm_deg = $&pm_deg"
else
  echo "stb: a loop has no downward 0 dB crossing inside the sweep, or ends above 0 dB: no margin (buf1 ok $&ok[0], drv ok $&ok[1])"
end
.endc
.end
