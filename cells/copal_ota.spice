* =============================================================================
* copal_ota.spice
* Mirror-loaded OTA of one VDBA
* =============================================================================

.subckt copal_ota vdd vss p n z vbt pdb nt=8 wp=40

* -- Tail ---------------------------------------------------------------------

* nt unit fingers, W 4 L 2 each
XTAIL cs vbt vss vss sky130_fd_pr__nfet_01v8 w={4*nt} l=2 nf={nt} ad={0.29*4*(nt+1)/2} as={0.29*4*(nt+1)/2} pd={(4+0.29)*(nt+1)} ps={(4+0.29)*(nt+1)}

* -- Input pair ---------------------------------------------------------------
* W/L 200 in weak inversion keeps f0 linear in code. Eight fingers put both
* OTAs' finger widths (5 and 6 um) on the 5 nm grid. L is 0.2, not 0.15,
* because the lvt threshold falls with L: the lower Vgs lifts the common source
* and leaves the tail its headroom at the ss_cold trough. OTA1's common source
* follows (in1 + z2) / 2, so the pair's Cgs carries in1 into z2; copal_core's
* XCD takes most of that lag back.

* lvt pair
XM1 a1 p cs vss sky130_fd_pr__nfet_01v8_lvt w={wp} l=0.2 nf=8 ad={0.29*wp*9/16} as={0.29*wp*9/16} pd={(wp/8+0.29)*9} ps={(wp/8+0.29)*9}
XM2 a2 n cs vss sky130_fd_pr__nfet_01v8_lvt w={wp} l=0.2 nf=8 ad={0.29*wp*9/16} as={0.29*wp*9/16} pd={(wp/8+0.29)*9} ps={(wp/8+0.29)*9}

* -- Cascodes and mirror load -------------------------------------------------

* lvt cascodes, for Rout and a quiet mirror node
XC1 g vc a1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.42 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
XC2 z vc a2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.42 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87

* lvt mirror in strong inversion; L 0.65 balances Rout against the mirror pole
XM3 g g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.65 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XM4 z g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.65 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78

* power-down: mirror gate to vdd
XSW g pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -- Cascode bias -------------------------------------------------------------
* One tail unit (XB1) feeds a PMOS mirror into the lvt diode XN, whose source
* is the common source, so vc = V(cs) + Vgs(XN). XN and the cascodes are the
* same device type, so the pair's Vds holds over corners and codes. XN returns
* its unit into the common source, and the pair carries nt - 1 units.

* bias unit
XB1 bp vbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias mirror, W 2 to keep XB3 saturated at the ss_hot crest, code 15
XB2 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 vc bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate diode, W/L 0.14 in strong inversion
XN vc vc cs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down: bias mirror gate to vdd
XSW2 bp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends copal_ota
