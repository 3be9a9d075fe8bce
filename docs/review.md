# COPAL review table

Every design-review finding, the test or run that covers it now, and its state:
the plan's review (O: ordinary operation, L: limits, errors and mode changes,
B: budgets), a second reading of the plan (cases 1 and 2), and the review of the
first cut (R1-R6). The findings' own texts are in the plan's design review; this
table is the project's. Figures name their run: "signoff run" is the whole
`signoff run signoff/copal.toml` of `make check` (five corners, the 30-sample
fixed-seed mismatch run at tt), "schematic" or "extracted" says which netlist of
copal_core it simulated (copal_bias is a schematic in both).

## The plan's review

| Finding | Test or run that covers it | State |
|---|---|---|
| O1 Buffer headroom at ss_cold | `make headroom` (docs/headroom.md): Vds - Vdsat of all 24 signal-path devices at trough and crest, five corners and eight crossings, schematic; thd at every corner | least margin 27.4 mV (BUF1's tail, ss_cold trough); thd -51.6 dBc worst at mid code (ss_cold), signoff run, extracted: met |
| O2 Measured Q above the limit at typical | ac (q) at every corner; Q centred by the tail ratio, now 9 : 15 | q 0.710 at tt, 0.691 (ss_hot) .. 0.734 (ff_cold), signoff run, extracted: met |
| O3 Q mismatch from the load mirrors | ac in the 30-sample fixed-seed mismatch run (q_mismatch) | 0.690 .. 0.731, signoff run, extracted: met |
| O4 Buffer loops must be breakable in a drawn cell | stb on copal_bias + the drawn copal_core through its w1/fb1 and out/fb2 ports (labelled on metal at the core's top edge) | buffer_pm 70.7 deg at tt, 69.9 worst (ff_cold), signoff run, extracted: met |
| O5 The model misses what sets f0 | the model bench (benches/model.sh, row model_f0) at every corner: the model carries each capacitor node's capacitance to ground and conductance, the floating z1 - z2 and in1 - z2 capacitances, the OTAs' excess phase (one pole from Gm's phase at 20 MHz) and each buffer's gain, pole and output resistance, all fitted from the same corner's block runs on the extracted core and bias schematic | f0 of the model against the transistors at codes 0, 8, 15: worst 0.45 % at tt, 2.37 % at ff_hot (code 8), under 0.5 % at the other corners; Q within 0.79 %; `signoff sim signoff/copal.toml model`, extracted: met |
| L1 Driver lag moves f0 at the trim ends | trim at every corner prints the picked code and both end f0s | codes 7 (tt), 14 (ss_hot), 2 (ff_cold), 6 (ss_cold), 8 (ff_hot), none at a range end; f0_trimmed 19.71 .. 20.32 MHz, signoff run, extracted: met |
| L2 Headroom of the buffer tails at low supply | as O1 (the buffer tails are the least margins at ss_cold, x_tt_1v7_cold) | as O1 |
| L3 The reference pin starves at 1.7 V | ac prints iref_v at every corner; pd at every corner | iref pin 0.70 V at ss_cold, 0.64 V at tt; pd_current <= 0.047 uA (ff_hot), signoff run, extracted: met |
| L4 Wake-up is a large-signal event | enable at every corner, from operation through a 2 us power-down slot (rel_ns, the clamp release after the edge) | settle 0.27 .. 0.35 us, rel 266 .. 340 ns after the edge, signoff run, extracted: met |
| L5 A false -90 degree crossing | tests/trim.test: third-pole-1, feedthrough-1, feedthrough-2 beside biquad-1 | 23 of 23 tests pass (`make test`) |
| B1 Q fails at typical before mismatch | as O2; ac prints f0 at mid code | f0 at mid code 20.75 MHz at tt (15.95 ss_hot .. 27.68 ff_cold), extracted: met |
| B2 Buffer pair headroom | as O1: the pairs' crest margins | BUF1's pair 96.8 mV at the ss_cold crest (schematic): met |
| B3 Model f0 ~13 % off | as O5; without the z1 - z2 coupling as its own floating capacitor the model read 0.6 .. 0.8 % low at four corners and 2.7 % low at ff_hot (docs/failures.md) | as O5: met |
| B4 The trim range equals the corner spread | trim at every corner (as L1); `make crossings` (docs/crossings.md) | range 12.68 .. 27.29 MHz at tt (2.15x, extracted); every corner and crossing picks a code inside the range and meets f0_trimmed. Stretch row f0_top_slow 21.0 MHz at ss_hot against 35: out of reach with this DAC, as B4 predicts (printed, gates nothing) |

## Review of the first cut

| Finding | Test or run that covers it | State |
|---|---|---|
| R1 Buffer input range at ss_cold | thd with h2_db, h3_db at every corner and at codes 0 and 15 (row thd_codes); `make headroom` | standard-Vt mirrors at L 0.2, W 8 buffer tail units, W 4 OTA tail units (docs/failures.md); thd -51.6 dBc at ss_cold (HD2 -51.9, HD3 -64.5), thd_codes -45.2 dBc worst (ss_hot, code 0), signoff run, extracted: met |
| R2 Clamps in power-down at ss_cold | pd and enable from operation through a 2 us slot, printing the clamp error | lvt clamp halves; clamp error at the slot's end under 0.03 mV at every corner; pd_current 0.047 uA worst, signoff run, extracted: met |
| R3 Buffer currents 91.7 and 312.3 uA | `make headroom` prints each buffer's tail current | self-cascoded vbb diode: 99.9 and 340.4 uA at tt, 98.1 and 333.8 at ss_cold, schematic: fixed |
| R4 Q over code, centred on parasitics | trim prints q_trimmed; the trim sweeps give Q at every code; q and q_mismatch on the extracted core | Q 0.683 (code 0) .. 0.731 (code 15) at tt, 0.704 .. 0.757 at ff_cold, extracted; re-centred after the drawing (9 : 14 -> 9 : 15); stated in the README: met |
| R5 One trim does not hold over temperature | `make records` (docs/records.md), extracted core and the model: f0 at the code trimmed at tt (7) held over -40..85 C, 1.8 V, with the fixture's constant iref and a PTAT iref; the trim over -40..85 C x 1.7..1.9 V | constant iref: +17.9 % (-40 C) .. -14.4 % (85 C), -0.26 %/K mean, 19..21 MHz only from about 4 to 43 C (stated in the README); PTAT iref: -6.0 % .. +0.6 %; re-trimmed at every grid point: codes 4 .. 11, 19.61 .. 20.43 MHz. The model's records (`make records`, the model fitted at tt in the same run, records/model_ac.sp and model_ac_ptat.sp; its temperature in Gm alone): f0 within -0.62 .. +1.17 % of the transistors' at the five temperatures with either iref; drawn every 5 K (docs/records_f0_temp.png), 19..21 MHz from about 1 to 42 C with the constant iref, -37 to 85 C with the PTAT iref: recorded |
| R6 CT modulates OTA1's tail: HD2 at low codes | thd_codes (codes 0 and 15) at every corner; rejection at every corner | CT removed; the feedthrough held by a 30 x 0.15 um pair instead: thd at tt code 0 -52.0 dBc (was -35.9), rejection 36.5 dB worst (ff_cold), signoff run, extracted: met |

The planted faults: tests/faults/ota_mirror_diode_on_output.patch (the OTA
mirror's diode on the output side, in the schematic and the drawn OTA, the core
drawn again) is caught by function_tt in signoff/copal.toml (pass_db -14.2 dB at
tt, signoff sim on the patched copy); tests/faults/dac_msb_half_units.patch (the
DAC's most significant bit built with four units where it needs eight, in the bias
schematic) is caught by model_f0: the model's code law, fitted at codes 0 and 15,
puts f0 at code 8 at 18.82 MHz where the transistors give 16.81 (+12.0 %, tt, the
model bench run by hand on the patched netlist); tests/faults/model_cubic_gm.patch
(the model's cubic law) by model_step (case 1 below); tests/faults/caps_c2_unit_on_z1.patch
(one of C2's units drawn on z1) is caught by lvs in signoff/core.toml. In the sign-off
run of `.ci/run` on a clean clone (commit 05c1dab) every fault was caught: function_tt
-13.74 dB at tt; model_f0 11.15 .. 12.13 % at all five corners; model_step up to
180.7 % (ss_hot) at four corners (ff_hot, vl 117 mV, passes); lvs.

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
   1 point and its step within 1 % of the transistors': 0.12 % worst (ss_cold), 0.04 %
   at tt (`signoff sim signoff/copal.toml model`, extracted). The planted fault
   tests/faults/model_cubic_gm.patch writes the law as the cubic series: f0 and Q do
   not move, but the step overshoots by about six times the stimulus before it
   recovers at tt, and by 14 and 20 % of it at ff_cold and ss_cold (the model bench
   run by hand on a patched copy); model_step fails. At ff_hot, where vl is 117 mV, the
   step stays below sqrt(3) vl and the cubic passes there.
2. **BUF1's stability probe sees the biquad's loop.** BUF1 sits inside the biquad's
   main loop, so the loop broken between w1 and fb1 crosses 0 dB near f0 (the biquad
   loop's crossing) before the buffer's own crossing. benches/stb.sp takes the least
   margin over every 0 dB crossing up to 20 GHz, gives no figure when there is no
   downward crossing or the gain ends above 0 dB, and prints the last downward
   crossing, which the project's own row buf1_own_crossing holds above 100 MHz. The
   driver's loop (out to fb2) is outside both integrator loops and crosses once.
