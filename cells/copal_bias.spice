* copal_bias -- COPAL bias block (SKY130, sky130_fd_pr devices only)
*
* Ports: vdd vss iref code3 code2 code1 code0 pd vbt vbb pdb rel
*   iref   10 uA pushed into the pin (bench: current source from its own supply, 10 Mohm parallel);
*          taken by a low-voltage-cascoded NMOS diode of 19 units (gate on the pin, no series switch)
*   code3..0  DAC code (CMOS 1.8 V); OTA tail line current = Iu*(10 + code), Iu = 10 uA/19
*   pd     1 = power-down;  pdb = NOT pd (rail to rail, sized for ~100 fF)
*   vbt    OTA tail gate line: diode of D = 6 tail units (nfet_01v8 W4/L2 each, one device nf=6)
*   vbb    buffer tail gate line: diode of one buffer unit (nfet_01v8 W16/L1) at ~10 uA, self-cascoded so
*          that its Vds sits near the buffer tails' (the tails then carry 100 and 340 uA)
*   rel    clamp release: falls at once with pd; rises 280-360 ns after enable over the corners (enable
*          bench, schematic, after a 2 us power-down slot), once vbt is up
*          (a vbb-derived current discharging a MOS capacitor, gated by a vbt device, then CMOS logic)
* In pd: iref pin (mirror gate line), vcn, vbt, vbb to vss (NMOS pull-downs); PMOS gate lines to vdd.
*
* Key figures (schematic; from block characterisation decks run on this cell alone while the first
* cut was designed, with W2/L2 OTA tail units, a vbt diode of 5 units and a plain W4/L1 vbb diode; the
* vbt diode is now 6 units, so the per-unit vbt figures below scale by 5/6, the vbb unit is W16/L1, and
* the tail currents are in doc/headroom.md; those decks are not kept in benches/): all 16 codes by .op at each corner,
* and a transient of pd 0-3 us, enable (pd falls, iref on) at 3 us, pd again at 5 us; bench load:
* OTA tails nf=8 + nf=10 at 0.45 V, buffer tails nf=10 + nf=30 at 0.4 V, 20 fF wire, 100 fF on pdb):
*   per-unit vbt current, tt:  code 0 1.150 uA, code 7 1.879 uA, code 8 1.983 uA (-0.8 %), code 15 2.711 uA
*   code15/code0 = 2.356 (ideal 26/11 = 2.364), monotonic over 16 codes (step 0.104 uA), tt
*   per-unit code 8 / code15:code0: ss_cold 1.961 uA / 2.362, ss_hot 1.989 / 2.351, ff_cold 1.970 / 2.363,
*     ff_hot 2.000 / 2.352 (schematic); 6 mismatch seeds (tt_mm): code 8 1.961-2.044 uA, min step 0.81 LSB
*   per-unit vbb current: 9.81 uA tt, 9.89 ss_cold, 9.82 ss_hot, 9.89 ff_cold, 9.80 ff_hot;
*     6 mismatch seeds (tt_mm): 9.05-10.24 uA (the 4-unit sink and 3-unit PMOS diode dominate)
*   iref pin voltage: 0.640 V tt, 0.700 V ss_cold (ss 1.7 V -40 C), 0.588 V ff_hot
*   block supply current (I(vdd), tails excluded): 34.3 uA tt code 8 (25.8 code 0, 41.8 code 15)
*   power-down current, transient mean I(vdd) 2-3 us after pd: 0.34 nA ff_hot (ff 1.9 V 85 C)
*   rel delay after enable (code 8): 178 ns tt, 222 ns ss_cold, 172 ns ff_cold, 157 ns ff_hot;
*     code 0: 231 ns tt, 261 ns ss_cold, 236 ns ss_hot, 227 ns ff_cold; code 15: 200 ns ss_cold, 140 ns ff_hot
*     rel falls 0.8 ns after pd rises, pdb falls 1.1 ns after pd rises into 100 fF (tt)
*   vbt settles within 1 % 126 ns after enable (tt, code 8; 141 ns code 0) -- dominated by the
*     iref pin charging ~2 pF of mirror gates from the 10 uA itself (pin peaks at 0.87-0.91 V on the way);
*     rel rises after vbt has settled at every corner/code tested.  Code step 7 -> 8: vbt within 1 % of
*     the step in 10 ns, +5 mV / -1.4 mV glitch (tt)
*
* Note (kit): ngspice bins the sky130 nfet models by TOTAL width, so an nf>1 device does not
* match nf=1 units (seen: W4/L2 nf=4 carries 0.6x per finger) and some W/L edges fail
* (Pclm/Dsub negative, e.g. W6 L2). All ratioed mirror devices are therefore separate nf=1
* instances of one geometry; only the vbt diode (nf=6, W=24) uses nf: its unit current against the tails' is printed at every
* corner by the headroom record (doc/headroom.md).
*
.subckt copal_bias vdd vss iref code3 code2 code1 code0 pd vbt vbb pdb rel
* --- pd buffers: pd -> n1 (= pdb, internal) -> pdx (= pd, internal) -> pdb (output, 100 fF) ---
XI1N n1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ input inverter, min W; L 0.3 cuts leakage at ff_hot
XI1P n1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ PMOS ~2.4x NMOS for a mid-rail threshold
XI2N pdx n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ drives the internal pull-down gates (~12 small gates)
XI2P pdx n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ as XI1P
XI3N pdb pdx vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ^ output stage: 100 fF core load in ~1 ns; L 0.3 for leakage
XI3P pdb pdx vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
* ^ output stage pull-up, 2.4x NMOS
* --- reference: iref pin -> low-voltage-cascoded NMOS diode (gate on the pin) ---
* v XMD_0..18 (19 separate nf=1 instances): 19 units of W1.5/L3: unit = 10uA/19; moderate inversion keeps the pin low
XMD_0 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_1 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_2 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_3 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_4 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_5 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_6 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_7 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_8 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_9 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_10 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_11 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_12 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_13 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_14 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_15 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_16 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_17 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMD_18 xr iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* v XMC_0..18 (19 separate nf=1 instances): LV cascode units W1.5/L0.6 (small gate load on vcn); same as the DAC cascodes so every unit sees the same Vds
XMC_0 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_1 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_2 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_3 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_4 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_5 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_6 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_7 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_8 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_9 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_10 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_11 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_12 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_13 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_14 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_15 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_16 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_17 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC_18 iref vcn xr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPDI iref pdx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ pd: pin (= mirror gate line) to vss; min size
XPDC vcn pdx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ pd: cascode gate line to vss
* --- cascode gate bias vcn: 3 units (~2.2 uA) of the vbb PMOS line into a long NMOS diode ---
XMCB vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=7 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* ^ weak diode (W1.26/L7 at 2.2 uA): vcn = 0.88 V -> unit Vds 0.23 V tt, 0.19 V ss_cold
* v XMPC_0..2 (3 separate nf=1 instances): PMOS units of the vbb line (~0.73 uA each): fast charge of the cascode gate line
XMPC_0 vcn vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC_1 vcn vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC_2 vcn vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- DAC: Iu*(10 + code) summed into the PMOS diode vgpd; switches sit in the cascode gates ---
* v XMU0_0..9 (10 separate nf=1 instances): N0 = 10 fixed units
XMU0_0 xa0 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU0_1 xa0 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU0_2 xa0 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU0_3 xa0 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU0_4 xa0 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU0_5 xa0 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU0_6 xa0 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU0_7 xa0 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU0_8 xa0 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU0_9 xa0 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* v XMK0_0..9 (10 separate nf=1 instances): cascode of the fixed units (always on)
XMK0_0 vgpd vcn xa0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK0_1 vgpd vcn xa0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK0_2 vgpd vcn xa0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK0_3 vgpd vcn xa0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK0_4 vgpd vcn xa0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK0_5 vgpd vcn xa0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK0_6 vgpd vcn xa0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK0_7 vgpd vcn xa0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK0_8 vgpd vcn xa0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK0_9 vgpd vcn xa0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* v XMU1_0: bit 0: 1 unit(s)
XMU1_0 xa1 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* v XMK1_0: bit 0 cascode; its gate is the switch point (no Ron in the current path)
XMK1_0 vgpd vc0 xa1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTN0 vc0 code0 vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ transmission gate vcn -> cascode gate (no DC current: min size)
XTP0 vc0 cb0 vcn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ PMOS half of the gate, passes vcn near 1 V at ss
XTD0 vc0 cb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ bit off: cascode gate to vss
XCN0 cb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ code inverter, min W, L 0.3 for leakage
XCP0 cb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ code inverter pull-up
* v XMU2_0..1 (2 separate nf=1 instances): bit 1: 2 unit(s)
XMU2_0 xa2 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU2_1 xa2 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* v XMK2_0..1 (2 separate nf=1 instances): bit 1 cascode; its gate is the switch point (no Ron in the current path)
XMK2_0 vgpd vc1 xa2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK2_1 vgpd vc1 xa2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTN1 vc1 code1 vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ transmission gate vcn -> cascode gate (no DC current: min size)
XTP1 vc1 cb1 vcn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ PMOS half of the gate, passes vcn near 1 V at ss
XTD1 vc1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ bit off: cascode gate to vss
XCN1 cb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ code inverter, min W, L 0.3 for leakage
XCP1 cb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ code inverter pull-up
* v XMU3_0..3 (4 separate nf=1 instances): bit 2: 4 unit(s)
XMU3_0 xa3 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_1 xa3 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_2 xa3 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU3_3 xa3 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* v XMK3_0..3 (4 separate nf=1 instances): bit 2 cascode; its gate is the switch point (no Ron in the current path)
XMK3_0 vgpd vc2 xa3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK3_1 vgpd vc2 xa3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK3_2 vgpd vc2 xa3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK3_3 vgpd vc2 xa3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTN2 vc2 code2 vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ transmission gate vcn -> cascode gate (no DC current: min size)
XTP2 vc2 cb2 vcn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ PMOS half of the gate, passes vcn near 1 V at ss
XTD2 vc2 cb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ bit off: cascode gate to vss
XCN2 cb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ code inverter, min W, L 0.3 for leakage
XCP2 cb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ code inverter pull-up
* v XMU4_0..7 (8 separate nf=1 instances): bit 3: 8 unit(s)
XMU4_0 xa4 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_1 xa4 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_2 xa4 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_3 xa4 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_4 xa4 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_5 xa4 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_6 xa4 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMU4_7 xa4 iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* v XMK4_0..7 (8 separate nf=1 instances): bit 3 cascode; its gate is the switch point (no Ron in the current path)
XMK4_0 vgpd vc3 xa4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK4_1 vgpd vc3 xa4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK4_2 vgpd vc3 xa4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK4_3 vgpd vc3 xa4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK4_4 vgpd vc3 xa4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK4_5 vgpd vc3 xa4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK4_6 vgpd vc3 xa4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK4_7 vgpd vc3 xa4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTN3 vc3 code3 vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ transmission gate vcn -> cascode gate (no DC current: min size)
XTP3 vc3 cb3 vcn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ PMOS half of the gate, passes vcn near 1 V at ss
XTD3 vc3 cb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ bit off: cascode gate to vss
XCN3 cb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ code inverter, min W, L 0.3 for leakage
XCP3 cb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ^ code inverter pull-up
* v XMPD_0..8 (9 separate nf=1 instances): PMOS turnaround diode, units of W4/L1.5 (5-12 uA in all)
XMPD_0 vgpd vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD_1 vgpd vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD_2 vgpd vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD_3 vgpd vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD_4 vgpd vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD_5 vgpd vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD_6 vgpd vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD_7 vgpd vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD_8 vgpd vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* v XMPO_0..9 (10 separate nf=1 instances): copy into the vbt diode, 10 : 9 (the tail line's scale: f0 centred in the trim range)
XMPO_0 vbt vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO_1 vbt vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO_2 vbt vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO_3 vbt vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO_4 vbt vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO_5 vbt vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO_6 vbt vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO_7 vbt vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO_8 vbt vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO_9 vbt vgpd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPUD vgpd n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ pd: PMOS gate line to vdd
XMT vbt vbt vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 ad=4.06 as=4.06 pd=30.03 ps=30.03
* ^ vbt diode: D = 6 OTA tail units (W4/L2): (10 + 8) Iu x 10/9 / 6 = 1.75 uA per unit at code 8
XPDT vbt pdx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ pd: vbt to vss
* --- vbb: 4-unit sink (2.2 uA, uncascoded: it also starts vcn) -> PMOS 3:13 -> buffer-unit diode ---
* v XMBN_0..3 (4 separate nf=1 instances): 4 units = 2.1 uA (x1.04 from its higher Vds); uncascoded so the bias cannot lock with vcn = 0
XMBN_0 vgpb iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMBN_1 vgpb iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMBN_2 vgpb iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMBN_3 vgpb iref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* v XMPB_0..2 (3 separate nf=1 instances): PMOS diode, 3 units of W4/L1.5 (0.73 uA each, near weak inversion: low Vsg at ss_cold)
XMPB_0 vgpb vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB_1 vgpb vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB_2 vgpb vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* v XMPBO_0..12 (13 separate nf=1 instances): 13 units: 13/3 x 2.26 uA = 9.8 uA into the vbb diode (trimmed for the tails at 0.4 V)
XMPBO_0 vbb vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBO_1 vbb vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBO_2 vbb vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBO_3 vbb vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBO_4 vbb vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBO_5 vbb vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBO_6 vbb vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBO_7 vbb vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBO_8 vbb vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBO_9 vbb vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBO_10 vbb vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBO_11 vbb vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBO_12 vbb vgpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPUB vgpb n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ pd: PMOS gate line to vdd
XMBB vbd vbb vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ^ vbb diode: one buffer tail unit (W16/L1) at 10 uA, its drain held near the tails' Vds by XMBC
XMBC vbb vbb vbd vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=52.9 ps=52.9
* ^ self-cascode on the diode (gate on vbb): wide lvt, so its Vgs is ~0.3 V below the unit's and the unit's
*   Vds (vbd) sits near the buffer tails' (~0.2-0.3 V), not at vbb: the tails then carry the unit's current
XPDB vbb pdx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ pd: vbb to vss
* --- rel: ramp precharged in pd, discharged by a vbb-derived current gated by vbt, then logic ---
XPRE ramp n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ pd: precharge the ramp to vdd (fast)
XMR ramp vbb xs vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ ramp current from vbb (code independent); W1/L2 sets the ramp (W 1, not 0.42, since vbb sits lower on the W16 unit)
XMS xs vbt vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
* ^ gate vbt: no discharge until vbt is up; 4 tail units (W4/L2, >= 4.6 uA at code 0) so it does not limit the ~1 uA ramp current
XCR vss ramp vss vss sky130_fd_pr__nfet_01v8 w=3 l=2.2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ^ MOS capacitor W3/L2.2 (~60 fF, inversion while the node is high): with XMR sets the ramp
XR1N r1 ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ slow-input inverter: long L limits crowbar current on the ramp
XR1P r1 ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ as XR1N
XR2N r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ squares the edge
XR2P r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ as XR2N
XRN1 rel r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ NOR(r2, pdx): rel falls at once on pd
XRN2 rel pdx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ pd input of the NOR
XRP1 xn r2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ series PMOS of the NOR, 2x width
XRP2 rel pdx xn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ series PMOS of the NOR
* Wire loads: ESTIMATES (this block is not drawn yet). Its four output lines run from
* the bias block to the drawn core's left-edge ports; routes guessed at ~200 um,
* ~0.1 fF/um. The core's own wiring comes from its extraction.
Cw_vbt vbt vss 20f
* estimate: vbt, to the core's vbt port (the OTA tails' gate line)
Cw_vbb vbb vss 20f
* estimate: vbb, to the core's vbb port (both buffer tails)
Cw_pdb pdb vss 20f
* estimate: pdb, to the core's pdb port
Cw_rel rel vss 20f
* estimate: rel, to the core's rel port (the clamps' release line)
.ends copal_bias
