* copal_drv -- DRV, output driver of the COPAL gm-C biquad: unity-gain buffer z2 -> out
* Single-stage OTA: lvt NMOS input pair, std-Vt PMOS mirror load, std-Vt NMOS
* tail of 34 buffer units on vbb (340 uA). Compensated by its load alone (no Cc).
* Output and inverting input are separate ports; the parent ties fb = out.
* Ports: vdd vss | in = non-inverting gate (z2, 1 pF node) | out = output
*        fb = inverting gate | vbb = buffer tail gate line | pdb = 1 enabled
* Power-down (pdb = 0, vbb = vss): XM6 pulls the mirror gate to vdd, tail off;
*   out floats (the core clamps it); supply current 22 pA tt, 0.62 nA ff_hot (with BUF1).
* Key figures (schematic, from a block characterisation deck run on this cell alone
* while it was designed, not kept in benches/; CL = 1.1 pF on out,
*   loop gain by Tian double injection at out|fb; tt 1.8 V 27 C unless noted):
*   supply current 340 uA; gm of a pair device 3.4 mS; input cap on 'in' 101 fF
*   closed-loop f-3dB 434 MHz, lag at 20 MHz 2.86 deg (ss_hot 3.31 deg)
*   loop UGF 377 MHz, PM 81.5 deg (ss_hot 81.8, ff_cold 81.4); mirror pole 1.43 GHz
*   DC loop gain 32.9 dB; DC gain in->out 0.9715 (ss_hot 0.969)
*   THD of out, 2 MHz 200 mVpp: -58.2 dBc (ss_hot -56.4, ss_cold -44.4)
*   200 MHz 20 mVpp tone: out 17.9 mVpp, pair current 160..173 uA (no slewing)
*   least tail Vds at ss_cold, in = 0.75 V: 0.113 V
*   input-referred noise at 1 MHz: 5.2 nV/rtHz
.subckt copal_drv vdd vss in out fb vbb pdb
* input pair (lvt): W/L 286, gm/Id ~19-20 (near weak inversion): gm ~3.4 mS at 170 uA; L at the lvt minimum 0.42 keeps Cgs/Cgd (input and output cap) down
XM1 x in tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.42 nf=12 ad=18.85 as=18.85 pd=133.8 ps=133.8
XM2 out fb tail vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.42 nf=12 ad=18.85 as=18.85 pd=133.8 ps=133.8
* PMOS mirror load, lvt (strong inversion): BUF1's mirror scaled by 4; lvt for the pair's drain
* headroom at 1.7 V, -40 C (as BUF1); L 0.35, the lvt PMOS minimum
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
XM4 out x vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
* tail: 34 buffer units (W 8, L 1, 10 uA each) on vbb: 340 uA: the lvt pair gives only gm/Id ~20 at 27 C,
* so 3.4 mS needs ~170 uA a side (30 units gave lag 3.2 deg at 20 MHz); W 8 for Vdsat, as BUF1
XM5 tail vbb vss vss sky130_fd_pr__nfet_01v8 w=272 l=1 nf=34 ad=40.6 as=40.6 pd=290.7 ps=290.7
* power-down switch: pulls the mirror gate to vdd when pdb = 0; minimum size so it adds little to the mirror node
XM6 x pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends copal_drv
