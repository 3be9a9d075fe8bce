* =============================================================================
* copal_core.spice
* gm-C biquad with its power-down clamps
* =============================================================================
* Each VDBA gives I(z) = gm (V(p) - V(n)) and V(w) = V(z). With both OTAs' n
* inputs on z2:
*   out/in1 = gm1 gm2 / (s^2 C1 C2 + s C1 gm2 + gm1 gm2)
*   w0 = sqrt(gm1 gm2 / (C1 C2)),  Q = sqrt(gm1 C2 / (gm2 C1))
* The tails' 11 : 14 unit fingers on the one vbt line, less the unit each OTA's
* cascode bias returns to its common source, centre the fitted Q against the
* z-node parasitics and the buffers' lag.
.include copal_ota.spice
.include copal_buf.spice
.include copal_drv.spice
.include copal_caps.spice

.subckt copal_core vdd vss in1 in2 in3 out fb2 w1 fb1 vbt vbb pdb rel

* -- Integrators --------------------------------------------------------------

* OTA1, in1 against z2 into C1
XOTA1 vdd vss in1 z2 z1 vbt pdb copal_ota nt=11 wp=40

* BUF1, z1 to w1
XBUF1 vdd vss z1 w1 fb1 vbb pdb copal_buf

* OTA2, w1 against z2 into C2
XOTA2 vdd vss w1 z2 z2 vbt pdb copal_ota nt=14 wp=48

* DRV, z2 to out, outside both loops
XDRV vdd vss z2 out fb2 vbb pdb copal_drv

* C1 on z1, C2 on z2
XCAPS z1 z2 in2 in3 copal_caps

* ~180 fF from in1 to z1. OTA1's pair Cgs carries in1 into z2, a
* right-half-plane zero pair that delays out/in1, and the lag of OTA1's Gm and
* of BUF1 lies in the in1 path alone. The zero this capacitor adds takes that
* lag back at mid code, where it also sets the depth of the band-stop's notch.
XCD z1 in1 sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35

* -- Power-down clamps --------------------------------------------------------
* Transmission gates from z1, z2, w1 and out to in1, closed while rel = 0.
* Both halves are lvt because a standard-Vt half barely conducts at 1.7 V,
* -40 C with in1 at mid-rail. Minimum L for a low Ron, and small W because each
* gate's junctions load a filter node when open.

* rel inverted locally, so the core takes one clamp line
XIRP relb rel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIRN relb rel vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* z1
XSZ1N z1 relb in1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSZ1P z1 rel in1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* z2
XSZ2N z2 relb in1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSZ2P z2 rel in1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* w1
XSW1N w1 relb in1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1P w1 rel in1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* out
XSOUN out relb in1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSOUP out rel in1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* No wire loads: every run on the core uses the extraction of its layout.
.ends copal_core
