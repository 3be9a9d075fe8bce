* copal_core -- the COPAL biquad: two VDBAs (OTA1 + BUF1, OTA2 + DRV), the two
* MIM capacitors and the power-down clamps.
*
* Ports: vdd vss in1 in2 in3 out fb2 w1 fb1 vbt vbb pdb rel
*   in1       lowpass input (also the clamp level in power-down)
*   in2, in3  bottom plates of C1 and C2 (vss for the lowpass)
*   out, fb2  DRV output and its feedback input (tied in the parent copal)
*   w1, fb1   BUF1 output and its feedback input (tied in the parent copal);
*             kept apart so the stb bench can break each buffer loop
*   vbt, vbb  OTA tail line (set by the trim DAC) and buffer tail line
*   pdb       1 = enabled (from copal_bias)
*   rel       1 = clamps open (from copal_bias, delayed after the enable edge)
*
* VDBA: I(z) = gm (V(p) - V(n)), V(w) = V(z). With both OTAs' n inputs on z2:
*   out/in1 = gm1 gm2 / (s^2 C1 C2 + s C1 gm2 + gm1 gm2)
*   w0 = sqrt(gm1 gm2 / (C1 C2)),  Q = sqrt(gm1 C2 / (gm2 C1))
* Q is set by C2/C1 and by the pair currents, nt - 1 tail units each (11 : 14 unit
* fingers on one vbt line, less the unit each OTA's cascode bias returns to its
* common source); the ratio centres the fitted pole pair's Q against the z-node
* parasitics and the buffers' lag.
.include copal_ota.spice
.include copal_buf.spice
.include copal_drv.spice
.include copal_caps.spice

.subckt copal_core vdd vss in1 in2 in3 out fb2 w1 fb1 vbt vbb pdb rel

* OTA1: in1 against z2, integrates into C1 at z1.
XOTA1 vdd vss in1 z2 z1 vbt pdb copal_ota nt=11 wp=40
* BUF1: z1 to w1, drives OTA2's input only.
XBUF1 vdd vss z1 w1 fb1 vbb pdb copal_buf
* OTA2: w1 against z2, integrates into C2 at z2 (its own output is its n input).
XOTA2 vdd vss w1 z2 z2 vbt pdb copal_ota nt=14 wp=48
* DRV: z2 to out, into the 1 pF load; outside both integrator loops.
XDRV vdd vss z2 out fb2 vbb pdb copal_drv
* C1 = 2 pF on z1, C2 = 1 pF on z2 (bottom plates on in2, in3).
XCAPS z1 z2 in2 in3 copal_caps
* Feed-forward from in1 into z1, ~100 fF: OTA1's pair Cgs carries in1 into z2, a zero
* pair in the right half plane that delayed out/in1 by ~0.6 ns; the zero this capacitor
* adds takes that lag back at every code. Top plate on z1, bottom plate on in1.
XCD z1 in1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Power-down clamps: transmission gates from z1, z2, w1 and out to in1, closed
* while rel = 0. Both halves lvt: at 1.7 V, -40 C with in1 at 0.85 V a standard-Vt
* half has Vgs 0.85 V against Vth ~1.0 V and barely conducts (the clamps then left
* z1 8.6 mV off in1 after a 2 us slot); the lvt halves hold every corner. Minimum L
* (0.15 NMOS, 0.35 lvt PMOS) for low Ron; W small because each gate's junctions load
* a filter node when open (drain areas 0.29 + 0.58 um2, ~1-2 fF a side). Ron of one
* gate at VCM, both halves on (a probe deck at the kit's corners, not kept): 2.65 kohm
* tt, 9.4 kohm ss at 1.7 V -40 C, 1.66 kohm ff at 1.9 V 85 C; z1 (2 pF) then settles
* in ~20 ns at worst, and the pd bench reads the clamp error under 0.03 mV at every corner.
* relb: rel inverted locally, so the core needs only one clamp line.
XIRP relb rel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter PMOS: 1 um drives the 4 clamp NMOS gates (~4 fF) in well under 1 ns
XIRN relb rel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* inverter NMOS: half the PMOS width for a centred switching point
XSZ1N z1 relb in1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp z1, NMOS half (lvt): Vgs ~0.85 V at ss_cold against Vth ~0.5 V
XSZ1P z1 rel in1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clamp z1, PMOS half (lvt): 2x NMOS width
XSZ2N z2 relb in1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp z2, NMOS half
XSZ2P z2 rel in1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clamp z2, PMOS half
XSW1N w1 relb in1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp w1, NMOS half
XSW1P w1 rel in1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clamp w1, PMOS half
XSOUN out relb in1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp out, NMOS half
XSOUP out rel in1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clamp out, PMOS half

* No wire-load estimates: the core is drawn (layout/copal_core.tcl), and every
* run on it simulates Magic's extraction of the layout with its wiring capacitance.
.ends copal_core
