* =============================================================================
* copal_drv.spice
* DRV, unity-gain output driver from z2 to out
* =============================================================================
* The output and the inverting input fb are separate ports, so a stability
* bench can break the loop; the parent ties them. The load compensates the
* loop, so there is no Cc.

.subckt copal_drv vdd vss in out fb vbb pdb

* -- Input pair ---------------------------------------------------------------
* gm ~3.4 mS at 170 uA a side. L 0.42 keeps the input and output capacitance
* down; W 160, not 120, lowers Vgs, so the tail keeps 50 mV of headroom at the
* ss_cold trough.

* lvt pair
XM1 x in tail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.42 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93
XM2 out fb tail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.42 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93

* -- Mirror load --------------------------------------------------------------

* BUF1's mirror scaled by four, standard Vt at L 0.2
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
XM4 out x vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61

* -- Tail and power-down ------------------------------------------------------
* The lvt pair gives only gm/Id ~20 at 27 C, so 3.4 mS needs 34 buffer units
* (340 uA) on vbb.

* tail of W 16 units, as BUF1's
XM5 tail vbb vss vss sky130_fd_pr__nfet_01v8 w=544 l=1 nf=34 ad=81.2 as=81.2 pd=570.15 ps=570.15

* power-down: mirror gate to vdd
XM6 x pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends copal_drv
