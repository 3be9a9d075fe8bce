* copal_ota -- COPAL gm-C biquad OTA (one per integrator, OTA1 and OTA2)
* Single-ended-output OTA: lvt NMOS differential pair in weak inversion,
* NMOS cascodes whose gate tracks the pair's common source (lvt NMOS diode),
* PMOS lvt current-mirror load, standard-Vt tail of nt unit fingers on vbt.
*
* Ports:
*   vdd, vss  supply
*   p, n      non-inverting / inverting input
*   z         output current node: I(into z) = +Gm*(V(p)-V(n))
*   vbt       tail gate line (tail unit nfet_01v8 W=4 L=2)
*   pdb       1 = enabled; 0 = power-down (mirror gates pulled to vdd; vbt is at vss)
* Parameters: nt = number of tail unit fingers (OTA1 11, OTA2 14 in copal_core);
*   wp = width of each pair device (OTA1 40, OTA2 48 um: the same current density)
*
* Bias chain inside the block (off with vbt at vss): one tail unit (XB1) feeds
* a PMOS mirror (XB2/XB3) into the lvt NMOS diode XN, whose source is the common
* source, so vc = V(cs) + Vgs(XN). XN and the cascodes are the same device type,
* so the pair's Vds (Vgs(XN) - Vgs(cascode)) holds over corners and codes. XN
* returns its unit into the common source: the pair carries nt - 1 units.
* Headroom of every device: doc/headroom.md (`make headroom`).

.subckt copal_ota vdd vss p n z vbt pdb nt=8 wp=40
* tail: nt unit fingers W=4 L=2 each
XTAIL cs vbt vss vss sky130_fd_pr__nfet_01v8 w={4*nt} l=2 nf={nt} ad={0.29*4*(nt+1)/2} as={0.29*4*(nt+1)/2} pd={(4+0.29)*(nt+1)} ps={(4+0.29)*(nt+1)}
* lvt pair: W/L 200 in weak inversion (f0 linear in code). 8 fingers, so that both OTAs'
* fingers (5 and 6 um) lie on the drawing's 5 nm grid. L 0.2, not 0.15: the lvt Vth falls
* with L, and the lower Vgs lifts the common source, so the tail keeps its headroom at the
* ss_cold trough. OTA1's common source follows (in1 + z2)/2, so the pair's
* Cgs carries in1 into z2; copal_core's XCD cancels most of that lag (doc/failures.md).
XM1 a1 p cs vss sky130_fd_pr__nfet_01v8_lvt w={wp} l=0.2 nf=8 ad={0.29*wp*9/16} as={0.29*wp*9/16} pd={(wp/8+0.29)*9} ps={(wp/8+0.29)*9}
XM2 a2 n cs vss sky130_fd_pr__nfet_01v8_lvt w={wp} l=0.2 nf=8 ad={0.29*wp*9/16} as={0.29*wp*9/16} pd={(wp/8+0.29)*9} ps={(wp/8+0.29)*9}
* cascodes: hide the pair's drain cap from the mirror node and z; raise Rout (Gm*Rout >= 100)
XC1 g vc a1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.42 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
XC2 z vc a2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.42 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
* PMOS lvt mirror: Vov ~0.25 V (strong inversion); L 0.65 balances Rout against the mirror pole (first cut's block deck: Gm*Rout 123, pole >= 319 MHz at code 8)
XM3 g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.65 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XM4 z g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.65 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
* power-down switch: pulls the mirror gate to vdd when pdb = 0; minimum size, adds < 1 fF to the mirror node
XSW g pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode bias: one tail unit mirrored 1:1 by XB2/XB3 into the diode XN
XB1 bp vbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bias mirror: W 2 keeps XB3 saturated at the ss_hot crest, code 15
XB2 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 vc bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode gate diode: lvt NMOS in strong inversion, W/L 0.14; its Vgs exceeds the cascodes' by the pair's Vds
XN vc vc cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* power-down switch of the bias mirror gate
XSW2 bp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends copal_ota
