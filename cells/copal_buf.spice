* =============================================================================
* copal_buf.spice
* BUF1, unity-gain buffer from z1 to w1
* =============================================================================
* The output w and the inverting input fb are separate ports, so a stability
* bench can break the loop; the parent ties them.

.subckt copal_buf vdd vss in w fb vbb pdb

* -- Input pair ---------------------------------------------------------------
* W 56, not 28, lowers Vgs, so the tail keeps its headroom at the ss_cold
* trough; a wider pair would load the mirror node. L 0.6, not 0.42, for DC gain
* and matching.

* lvt pair
XM1 x in tail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.6 nf=8 ad=9.135 as=9.135 pd=65.61 ps=65.61
XM2 w fb tail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.6 nf=8 ad=9.135 as=9.135 pd=65.61 ps=65.61

* -- Mirror load --------------------------------------------------------------
* Standard Vt at L 0.2 leaves the pair's drain room at the ss_cold crest, where
* L 0.3 pushed XM1 out of saturation, and it does not leak into the clamped
* output in power-down as an lvt mirror does.

* mirror
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XM4 w x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87

* -- Tail and power-down ------------------------------------------------------

* ten buffer units on vbb, 100 uA; W 16 keeps the tail out of triode at the
* ss_cold trough
XM5 tail vbb vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=10 ad=25.52 as=25.52 pd=179.19 ps=179.19

* power-down: mirror gate to vdd
XM6 x pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -- Compensation -------------------------------------------------------------

* ~55 fF on w: the buffer's own crossing near 0.5 GHz, below the mirror pole
XC1 w vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5.2
.ends copal_buf
