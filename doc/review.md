# COPAL review table

Every design-review finding, the test or run that covers it now, and its state:
the plan's review (O: ordinary operation, L: limits, errors and mode changes,
B: budgets), a second reading of the plan (cases 1 and 2), the review of the
first cut (R1-R6) and the review of the signed-off design (R8, R9, R11). The
findings' own texts are in the plan's design review; this table is the project's.
Figures name their run: "signoff run" is the whole `signoff run signoff/copal.toml`
(five corners, the 30-sample fixed-seed mismatch run at tt) at commit 527317f with
the core drawn and extracted; "schematic" says where copal_core's schematic was
simulated instead (copal_bias is a schematic in both). f0 and Q are those of the
fitted pole pair (tools/pole.tcl) throughout.

## The plan's review

| Finding | Test or run that covers it | State |
|---|---|---|
| O1 Buffer headroom at ss_cold | `make headroom` (doc/headroom.md): Vds - Vdsat of all 24 signal-path devices at trough and crest, codes 0, 8 and 15, five corners and eight crossings, schematic; thd at every corner | least margin 58.2 mV at mid code (DRV's tail, ss_cold trough); 46.3 and 48.0 mV at code 15 (OTA2's and OTA1's tails, ss_cold trough; doc/headroom.md says why); thd -51.5 dBc worst at mid code (ss_hot), signoff run: met |
| O2 Measured Q above the limit at typical | ac (q) at every corner; Q centred by the tail ratio, now 11 : 14 | q 0.706 at tt, 0.690 (ss_hot) .. 0.727 (ff_cold), signoff run: met |
| O3 Q mismatch from the load mirrors | ac in the 30-sample fixed-seed mismatch run (q_mismatch) | 0.689 .. 0.722, signoff run: met |
| O4 Buffer loops must be breakable in a drawn cell | stb on copal_bias + the drawn copal_core through its w1/fb1 and out/fb2 ports (labelled on metal at the core's top edge) | buffer_pm 66.5 deg at tt, 65.4 worst (ff_cold), signoff run: met |
| O5 The model misses what sets f0 | the model bench (benches/model.sh, row model_f0) at every corner: the model carries each capacitor node's capacitance to ground and conductance, the floating in1 - z1, in1 - z2 and z1 - z2 branches, each node's capacitance to its buffer's output, the OTAs' excess phase (a Bessel delay fitted to Gm's phase at 20 MHz) and each buffer's gain, sag, pole and output resistance, all fitted from the same corner's block runs on the extracted core and bias schematic | the model's pole pair against the transistors' at codes 0, 8, 15: f0 within 0.36 .. 0.59 % (ff_cold worst), Q within 0.55 %, signoff run: met |
| L1 Driver lag moves f0 at the trim ends | trim at every corner prints the picked code and both end f0s | codes 7 (tt), 13 (ss_hot), 2 (ff_cold), 6 (ss_cold), 7 (ff_hot), none at a range end; f0_trimmed 19.46 .. 20.26 MHz, signoff run: met |
| L2 Headroom of the buffer tails at low supply | as O1 (DRV's and BUF1's tails and BUF1's pair are the least margins at ss_cold, x_tt_1v7_cold) | as O1 |
| L3 The reference pin starves at 1.7 V | ac prints iref_v at every corner; pd at every corner | iref pin 0.70 V at ss_cold, 0.64 V at tt; pd_current <= 0.056 uA (ff_hot), signoff run: met |
| L4 Wake-up is a large-signal event | enable at every corner, from operation through a 2 us power-down slot (rel_ns, the clamp release after the edge) | settle 0.29 .. 0.39 us, rel 293 .. 375 ns after the edge, signoff run: met |
| L5 A false -90 degree crossing | tests/pole.test and tests/trim.test: biquads with a delay, a third pole and a feedthrough floor; the -90 degree crossing is now a plain figure (f90_mhz), not f0 | `make test`: every test passes but the three listed misses of tests/misses.txt (the fit's bias with a floor or a far pole, each under 0.7 %) |
| B1 Q fails at typical before mismatch | as O2; ac prints f0 at mid code | f0 at mid code 21.16 MHz at tt (16.01 ss_hot .. 29.55 ff_cold), signoff run: met |
| B2 Buffer pair headroom | as O1: the pairs' crest margins | BUF1's pair 83.5 mV at the ss_cold crest (schematic): met |
| B3 Model f0 ~13 % off | as O5 | as O5: met |
| B4 The trim range equals the corner spread | trim at every corner (as L1); `make crossings` (doc/crossings.md) | N0 = 10 fixed units; range 12.04 .. 28.99 MHz at tt (2.41x), every corner and crossing picks a code inside 2 .. 13 and meets f0_trimmed. Stretch row f0_top_slow 21.9 MHz at ss_hot against 35: out of reach with this DAC, as B4 predicts (printed, gates nothing) |

## Review of the first cut

| Finding | Test or run that covers it | State |
|---|---|---|
| R1 Buffer input range at ss_cold | thd with h2_db, h3_db at every corner and at codes 0 and 15 (row thd_codes); `make headroom` | standard-Vt mirrors at L 0.2, W 16 buffer tail units, wider buffer pairs (doc/failures.md); thd -52.0 dBc at ss_cold (HD2 -52.1, HD3 -68.5), signoff run: met |
| R2 Clamps in power-down at ss_cold | pd and enable from operation through a 2 us slot, printing the clamp error | lvt clamp halves; clamp error at the slot's end under 0.03 mV at every corner; pd_current 0.056 uA worst, signoff run: met |
| R3 Buffer currents 91.7 and 312.3 uA | `make headroom` prints each buffer's tail current | self-cascoded vbb diode: 101.9 and 346.0 uA at tt, 99.9 and 338.4 at ss_cold, schematic: fixed |
| R4 Q over code, centred on parasitics | trim prints q_trimmed; the trim sweeps give Q at every code; q and q_mismatch on the extracted core | Q 0.694 (code 0) .. 0.716 (code 15) at tt, 0.712 .. 0.741 at ff_cold, 0.680 .. 0.698 at ss_hot; q_trimmed 0.694 .. 0.716; centred again on the drawn core (11 : 13 -> 11 : 14), signoff run: met |
| R5 One trim does not hold over temperature | `make records` (doc/records.md), extracted core and the model: f0 at the code trimmed at tt held over -40..85 C with a constant and a PTAT iref; the trim over -40..85 C x 1.7..1.9 V | constant iref: +20.4 % (-40 C) .. -13.3 % (85 C), -0.27 %/K mean, 19..21 MHz only from about 10 to 48 C (stated in the README); PTAT iref: -5.0 % .. +2.4 %; re-trimmed at every grid point: codes 4 .. 10, 19.58 .. 20.49 MHz. The model's records (`make records`, the model fitted at tt in the same run; its temperature in Gm alone): f0 within -0.54 .. +2.01 % of the transistors' at the five temperatures with either iref, drawn every 5 K (doc/records_f0_temp.png): recorded |
| R6 CT modulates OTA1's tail: HD2 at low codes | thd_codes (codes 0 and 15) at every corner; rejection at every corner | CT removed; the feedthrough's lag taken back by XCD from in1 to z1; thd_codes -46.0 dBc at tt code 0, -43.0 worst (ss_hot code 0), rejection 40.7 dB worst (ff_hot), signoff run: met. The project's aim of -48 dBc at code 0 is missed at four corners (doc/failures.md) |

## Review of the signed-off design

| Finding | Test or run that covers it | State |
|---|---|---|
| R8 OTA2's pair out of saturation at the ff_hot crest, code 0 | `make headroom` at codes 0, 8 and 15; thd_codes | the cascode bias is an lvt NMOS diode from vc to the common source, the cascodes' own device type: OTA2's pair keeps 120.5 mV at the ff_hot crest, code 0 (was -4.4), schematic; the model's code law no longer bends (model_f0 0.45 % at ff_hot, was 2.37), signoff run: fixed |
| R9 A stale device comment | reading cells/copal_ota.spice | XTAIL's comment gives the unit as W 4 L 2: fixed |
| R11 f0 and Q read where they are not | tools/pole.tcl, tested by tests/pole.test; trim, ac and the model bench print the fitted pole pair, with the -3 dB frequency, the delay and the -90 degree crossing beside it | the design re-centred on the pole pair (tails 11 : 14, N0 = 10, the tail line 10 : 9 through the bias block's turnaround, XCD for the delay): f0_trimmed 19.46 .. 20.26 MHz, q 0.690 .. 0.727, q_mismatch 0.689 .. 0.722, delay 0.97 .. 1.22 ns at mid code (was 1.17 .. 1.57), signoff run: met |

The planted faults: tests/faults/ota_mirror_diode_on_output.patch (the OTA
mirror's diode on the output side, in the schematic and the drawn OTA, the core
drawn again) is caught by function_tt in signoff/copal.toml; tests/faults/dac_msb_half_units.patch
(the DAC's most significant bit built with four units where it needs eight, in the
bias schematic) by model_f0, since the model's code law, fitted at codes 0 and 15,
misses f0 at code 8; tests/faults/model_cubic_gm.patch (the model's cubic law) by
model_step (case 1 below); tests/faults/caps_c2_unit_on_z1.patch (one of C2's units
drawn on z1) by lvs in signoff/core.toml. In the signoff run every fault was caught:
function_tt -16.5 dB at tt; model_f0 13.9 .. 14.2 % at all five corners; model_step
2.1e9 .. 5.6e9 % at all five corners; lvs.

## Second reading of the plan

A second reading of the plan and the specification raised two cases.

1. **The model's cubic gm law runs away.** The plan's law I = gm (vd - vd^3 / (3 Vl^2))
   has no limit: for a weak-inversion pair Vl = 2 n UT is about 67 mV at 27 C, so the
   current reverses sign above sqrt(3) Vl, about 116 mV, and a 200 mV step on in1
   (VCM - 100 mV to VCM + 100 mV, inside the port range) starts with vd = 200 mV,
   pushes z1 the wrong way and diverges; the model's only row compares small-signal
   f0 and would not see it. Rule for the model: I = gm Vl tanh(vd / Vl) en, which
   saturates at gm Vl (the pair's tail current, as the real pair does) and whose
   series gives the third-order compression gm vd^3 / (3 Vl^2) that the specification
   asks for; its bench must also step in1 by 200 mV and see the output settle.
   **Covered**: model/copal_vdba.va uses the tanh law; the model bench steps in1 from
   VCM - 100 mV to VCM + 100 mV at mid code, on the model and on the transistors in
   the same run, and the project row model_step holds the model's overshoot within
   1 point and its step within 1 % of the transistors': 0.11 % worst (ff_cold), 0.035 %
   at tt (signoff run). The planted fault tests/faults/model_cubic_gm.patch writes the
   law as the cubic series: f0 and Q do not move, but the step runs away, and
   model_step fails at all five corners (2.1e9 .. 5.6e9 %, signoff run).
2. **BUF1's stability probe sees the biquad's loop.** BUF1 sits inside the biquad's
   main loop, so the loop broken between w1 and fb1 crosses 0 dB near f0 (the biquad
   loop's crossing) before the buffer's own crossing. benches/stb.sp takes the least
   margin over every 0 dB crossing up to 20 GHz, gives no figure when there is no
   downward crossing or the gain ends above 0 dB, and prints the last downward
   crossing, which the project's own row buf1_own_crossing holds above 100 MHz. The
   driver's loop (out to fb2) is outside both integrator loops and crosses once.
