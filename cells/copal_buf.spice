* copal_buf -- BUF1 of the COPAL gm-C biquad: unity-gain voltage buffer z1 -> w1
* Single-stage OTA: lvt NMOS input pair, std-Vt PMOS mirror load, std-Vt NMOS
* tail of 10 buffer units on vbb (100 uA). Output and inverting input are
* separate ports so a stability bench can break the loop; the parent ties fb = w.
* Ports: vdd vss | in = non-inverting gate (z1, 2 pF node) | w = output
*        fb = inverting gate | vbb = buffer tail gate line | pdb = 1 enabled
* Power-down (pdb = 0, vbb = vss): XM6 pulls the mirror gate to vdd, tail off;
*   w floats (the core clamps it); supply current 22 pA tt, 0.62 nA ff_hot.
* Key figures (schematic, from a block characterisation deck run on this cell alone
* while it was designed, not kept in benches/; CL = 0.1 pF on w,
*   loop gain by Tian double injection at w|fb; tt 1.8 V 27 C unless noted):
*   supply current 100 uA; input cap on 'in' 29 fF (tt), 35 fF (ss_cold)
*   closed-loop f-3dB 709 MHz, lag at 20 MHz 1.73 deg (ss_hot 2.04 deg)
*   loop UGF 564 MHz, PM 75.2 deg (ss_hot 75.7, ff_cold 74.9)
*   mirror pole 1.41 GHz = 2.5x UGF (ss_hot 2.36x, ff_cold 2.62x)
*   DC loop gain 33.8 dB, 48.6 at 2 MHz; DC gain in->w 0.9735 (ss_hot 0.969)
*   THD of w, 2 MHz 200 mVpp: -56.6 dBc (ss_hot -51.5, ss_cold -40.6)
*   least tail Vds at ss_cold, in = 0.75 V: 0.106 V
*   input-referred noise at 1 MHz: 9.9 nV/rtHz
.subckt copal_buf vdd vss in w fb vbb pdb
* input pair (lvt): W/L 47, gm/Id ~17 (near weak inversion) for gm 0.87 mS at 50 uA; W no larger: its drain cap loads the mirror node; L 0.6 (not 0.42) for gds, i.e. DC gain and matching
XM1 x in tail vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.6 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45
XM2 w fb tail vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.6 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45
* PMOS mirror load, lvt (strong inversion): lvt so that the diode's |Vgs| leaves the pair's drain x
* high enough at 1.7 V, -40 C (a standard-Vt diode, |Vth| ~1.05 V there, put x near 0.37 V and
* XM1 out of saturation at the 0.95 V crest); L 0.35, the lvt PMOS minimum; small W keeps the mirror pole high
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XM4 w x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
* tail: 10 buffer units (W 8, L 1, 10 uA each) on vbb, 100 uA (5x the signal current of 2 MHz, 200 mVpp
* into 0.16 pF); W 8 (not 4) halves Vov^2, so Vdsat stays below the tail's Vds at the 0.75 V trough at ss_cold
XM5 tail vbb vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=10 ad=12.76 as=12.76 pd=91.19 ps=91.19
* power-down switch: pulls the mirror gate to vdd when pdb = 0; minimum size so it adds little to the mirror node
XM6 x pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* local compensation on w: MIM 5 x 5.2 um, ~55 fF; puts the loop UGF at ~0.57 GHz so the mirror pole sits at 2.5x (lag at 20 MHz still 1.7 deg)
XC1 w vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5.2
.ends copal_buf
