COPAL headroom: Vds - Vdsat of the signal path at trough and crest
* =============================================================================
* headroom.sp
* Saturation margins, tail currents and pair gm
* =============================================================================
* Device names need the schematic (signoff sim --schematic). The 2 MHz tone
* lies far below f0, so every filter node follows in1, and the swing is taken
* as two operating points at VCM -/+ 100 mV.
.include ../cells/copal.spice
.param code=8
.include copal_fixture.spice
X1 vdd 0 in1 0 0 out iref code3 code2 code1 code0 pd copal
Vsig src 0 dc {vdd/2}
Vpd pds 0 0
Iref vref iref 10u
.control
op
let vcm = v(vdd)/2

* tail currents and their ratio, which sets Q
let itail1 = @m.x1.xcore.xota1.xtail.msky130_fd_pr__nfet_01v8[id]
let itail2 = @m.x1.xcore.xota2.xtail.msky130_fd_pr__nfet_01v8[id]
let ibuf1 = @m.x1.xcore.xbuf1.xm5.msky130_fd_pr__nfet_01v8[id]
let idrv = @m.x1.xcore.xdrv.xm5.msky130_fd_pr__nfet_01v8[id]
let ratio = itail2/itail1

* pair gm, about each OTA's Gm with its mirror load
let gm1 = @m.x1.xcore.xota1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let gm2 = @m.x1.xcore.xota2.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let gmid1 = gm1/(1e6*@m.x1.xcore.xota1.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
echo "ota1_pair_gm_us = $&gm1"
echo "ota2_pair_gm_us = $&gm2"
echo "ota1_pair_gm_id = $&gmid1"
let a = itail1*1e6
let b = itail2*1e6
let c = ibuf1*1e6
let d = idrv*1e6
echo "ota1_tail_ua = $&a"
echo "ota2_tail_ua = $&b"
echo "tail_ratio = $&ratio"
echo "buf1_tail_ua = $&c"
echo "drv_tail_ua = $&d"
let vbd = v(x1.xbias.vbd)
echo "vbb_unit_vds = $&vbd"

* The two levels are kept as variables, since vectors stay behind in the
* first op's plot.
let vlo = vcm - 0.1
let vhi = vcm + 0.1
set vlo = "$&vlo"
set vhi = "$&vhi"
set vcm = "$&vcm"

* margin |Vds| - |Vdsat| in mV at each level, negative out of saturation
set worst = 1000
foreach level $vlo $vhi
  alter vsig dc = $level
  op
  set side = crest
  if $level < $vcm
    set side = trough
  end
  let vin = v(in1)
  echo "hr $side in1 $&vin"
  foreach dev xota1.xtail.msky130_fd_pr__nfet_01v8 xota1.xm1.msky130_fd_pr__nfet_01v8_lvt xota1.xm2.msky130_fd_pr__nfet_01v8_lvt xota1.xc1.msky130_fd_pr__nfet_01v8_lvt xota1.xc2.msky130_fd_pr__nfet_01v8_lvt xota1.xm3.msky130_fd_pr__pfet_01v8_lvt xota1.xm4.msky130_fd_pr__pfet_01v8_lvt xota2.xtail.msky130_fd_pr__nfet_01v8 xota2.xm1.msky130_fd_pr__nfet_01v8_lvt xota2.xm2.msky130_fd_pr__nfet_01v8_lvt xota2.xc1.msky130_fd_pr__nfet_01v8_lvt xota2.xc2.msky130_fd_pr__nfet_01v8_lvt xota2.xm3.msky130_fd_pr__pfet_01v8_lvt xota2.xm4.msky130_fd_pr__pfet_01v8_lvt xbuf1.xm5.msky130_fd_pr__nfet_01v8 xbuf1.xm1.msky130_fd_pr__nfet_01v8_lvt xbuf1.xm2.msky130_fd_pr__nfet_01v8_lvt xbuf1.xm3.msky130_fd_pr__pfet_01v8 xbuf1.xm4.msky130_fd_pr__pfet_01v8 xdrv.xm5.msky130_fd_pr__nfet_01v8 xdrv.xm1.msky130_fd_pr__nfet_01v8_lvt xdrv.xm2.msky130_fd_pr__nfet_01v8_lvt xdrv.xm3.msky130_fd_pr__pfet_01v8 xdrv.xm4.msky130_fd_pr__pfet_01v8
    let m = (abs(@m.x1.xcore.{$dev}[vds]) - abs(@m.x1.xcore.{$dev}[vdsat]))*1e3
    echo "hr $side $dev $&m"
    if m < $worst
      set worst = "$&m"
    end
  end
end
echo "headroom_min_mv = $worst"
.endc
.end
