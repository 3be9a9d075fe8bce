* copal_drv -- DRV, output driver of the COPAL gm-C biquad: unity-gain buffer z2 -> out
* Single-stage OTA: lvt NMOS input pair, standard-Vt PMOS mirror load (L 0.2),
* NMOS tail of 34 buffer units on vbb (340 uA). Compensated by its load alone (no Cc).
* Output and inverting input are separate ports; the parent ties fb = out.
* Ports: vdd vss | in = non-inverting gate (z2, 1 pF node) | out = output
*        fb = inverting gate | vbb = buffer tail gate line | pdb = 1 enabled
* Power-down (pdb = 0, vbb = vss): XM6 pulls the mirror gate to vdd, tail off;
*   out floats (the core clamps it to in1).
* Tail current and headroom: doc/headroom.md (make headroom); loop margin: the stb bench.
* Mirror length: L 0.2 was chosen over 0.15 / 0.25 / 0.3 by whole-filter runs:
*   0.15 drops the filter's DC gain to -0.64 dB (short-channel gds), 0.25 and 0.3
*   leave the pair 85 / 35 mV from triode at the ss_cold crest (THD -49.9 / -44.5 dBc
*   there against -51.8 at 0.2).
.subckt copal_drv vdd vss in out fb vbb pdb
* input pair (lvt): W/L 381, near weak inversion, gm ~3.4 mS at 170 uA; L 0.42 keeps Cgs/Cgd (input and output cap) down;
* W 160 (not 120) lowers Vgs, so the tail keeps 50 mV of headroom at the ss_cold trough
XM1 x in tail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.42 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93
XM2 out fb tail vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.42 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93
* PMOS mirror load (standard Vt, L 0.2, strong inversion): BUF1's mirror scaled by 4; L 0.2 as in the header
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
XM4 out x vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.2 nf=8 ad=2.61 as=2.61 pd=20.61 ps=20.61
* tail: 34 buffer units (W 16, L 1, 10 uA each) on vbb: 340 uA: the lvt pair gives only gm/Id ~20 at 27 C,
* so 3.4 mS needs ~170 uA a side (30 units gave lag 3.2 deg at 20 MHz); W 16 for Vdsat, as BUF1
XM5 tail vbb vss vss sky130_fd_pr__nfet_01v8 w=544 l=1 nf=34 ad=81.2 as=81.2 pd=570.15 ps=570.15
* power-down switch: pulls the mirror gate to vdd when pdb = 0; minimum size so it adds little to the mirror node
XM6 x pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends copal_drv
