* copal_buf -- BUF1 of the COPAL gm-C biquad: unity-gain buffer z1 -> w1
* Single-stage OTA: lvt NMOS input pair, standard-Vt PMOS mirror load (L 0.2),
* NMOS tail of 10 buffer units on vbb (100 uA). Output and inverting input are
* separate ports so a stability bench can break the loop; the parent ties fb = w.
* Ports: vdd vss | in = non-inverting gate (z1, 2 pF node) | w = output
*        fb = inverting gate | vbb = buffer tail gate line | pdb = 1 enabled
* Power-down (pdb = 0, vbb = vss): XM6 pulls the mirror gate to vdd, tail off;
*   w floats (the core clamps it to in1).
* Tail current and headroom: doc/headroom.md (make headroom). Loop margin: the stb
*   bench; BUF1's least margin is the biquad loop's crossing near f0.
* Why the mirror is standard Vt at L 0.2: at L 0.3 (first cut) its |Vsg| (~1.3 V at
*   1.7 V, -40 C) put x near 0.37 V and pushed XM1 out of saturation at the crest;
*   lvt mirrors fixed that but leak from vdd into the clamped output in power-down
*   (0.77 uA here, 2.96 uA in DRV at ff_hot); at L 0.2 a standard-Vt mirror has
*   |Vsg| ~1.1 V there and leaks nothing to speak of (doc/failures.md).
.subckt copal_buf vdd vss in w fb vbb pdb
* input pair (lvt): W/L 93, near weak inversion at 50 uA; W 56 (not 28) lowers Vgs, so the tail keeps its headroom at the
* ss_cold trough; W no larger: its drain cap loads the mirror node; L 0.6 (not 0.42) for gds, i.e. DC gain and matching
XM1 x in tail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.6 nf=8 ad=9.135 as=9.135 pd=65.61 ps=65.61
XM2 w fb tail vss sky130_fd_pr__nfet_01v8_lvt w=56 l=0.6 nf=8 ad=9.135 as=9.135 pd=65.61 ps=65.61
* PMOS mirror load (standard Vt, L 0.2, strong inversion): |Vsg| low enough for the pair's drain x at
* the ss_cold crest, and little leakage in power-down (see the header); small W keeps the mirror pole high
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
XM4 w x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.2 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
* tail: 10 buffer units (W 16, L 1, 10 uA each) on vbb, 100 uA (5x the signal current of 2 MHz, 200 mVpp
* into 0.16 pF); W 16 (not 8) lowers Vdsat by ~20 mV, so the tail stays 50 mV out of triode at the 0.75 V trough at ss_cold
XM5 tail vbb vss vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=10 ad=25.52 as=25.52 pd=179.19 ps=179.19
* power-down switch: pulls the mirror gate to vdd when pdb = 0; minimum size so it adds little to the mirror node
XM6 x pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* local compensation on w: MIM 5 x 5.2 um, ~55 fF; holds the buffer's own loop crossing near 0.5 GHz (stb, extracted: 464 MHz at tt), below the mirror pole
XC1 w vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5.2
.ends copal_buf
