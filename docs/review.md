# COPAL review table

Each finding of the plan's design review (O: ordinary operation, L: limits,
errors and mode changes, B: budgets), the test or run that covers it now, and
its state. Figures are from the schematic, from the whole `signoff run` of
`make check` (five corners; the mismatch run at tt) unless a row says
otherwise. The cases of the second reading of the plan are at the end and in
doc/design_review.rst.

| Finding | Test or run that covers it | State |
|---|---|---|
| O1 Buffer headroom at ss_cold (lvt pairs, standard-Vt tails, tail Vds >= 0.1 V at the trough) | ac, thd and func print tail_vds_min (least Vds of the four tails) at every corner | least tail Vds 0.198 V (ac), 0.117 V (thd, at the 0.75 V trough), 0.166 V (func), all at ss_cold: above 0.1 V. THD at ss_cold is -39.7 dBc against -40: open, on signoff/pending |
| O2 Measured Q above the limit at typical | ac (q) at every corner; Q centred by the OTA tail ratio 8 : 18 | q 0.706 at tt, 0.676 (ss_hot) .. 0.744 (ff_cold): met |
| O3 Q mismatch from the load mirrors | ac in the 30-sample fixed-seed mismatch run (q_mismatch) | q 0.680 .. 0.720 over 30 samples: met |
| O4 Buffer loops must be breakable in a drawn cell | stb on copal_bias + copal_core through the exported w1/fb1 and out/fb2 ports (Tian's probe) | buffer_pm 69.9 deg worst (ff_cold), 71.5 at tt: met on the schematic; on the extracted core once it is drawn |
| O5 The model misses what sets f0 | the model bench (model_f0) at every corner | open: the model is not built (signoff/pending: model, copal:spec:model_f0) |
| L1 Driver lag moves f0 at the trim ends | trim at every corner prints the picked code and both end f0s | picked codes 6 (tt), 11 (ss_hot), 1 (ff_cold), 5 (ss_cold), 6 (ff_hot), none at a range end; f0_trimmed 19.89 .. 20.50 MHz: met |
| L2 Headroom of the buffer tails at low supply | as O1 | as O1 |
| L3 The reference pin starves at 1.7 V | ac prints iref_v at every corner (power prints it at tt); pd at every corner | iref pin 0.70 V at ss_cold (<= 1.3 V), 0.64 V at tt; pd_current <= 36 nA (ff_hot): met |
| L4 Wake-up is a large-signal event | enable at every corner (prints rel_ns, the clamp release after the edge) | settle 0.16 .. 0.19 us, rel 170 .. 233 ns after the edge: met |
| L5 A false -90 degree crossing | tests/trim.test: third-pole-1, feedthrough-1, feedthrough-2 beside biquad-1 | 20 of 20 tests pass (`make test`) |
| B1 Q fails at typical before mismatch | as O2; ac prints f0 at mid code | f0 at mid code 22.56 MHz at tt (17.6 ss_hot .. 29.5 ff_cold); q as O2: met |
| B2 Buffer pair headroom | as O1 | as O1 |
| B3 Model f0 ~13 % off | as O5 | open with the model |
| B4 The trim range equals the corner spread | trim at every corner (codes and end f0s, as L1); the crossings outside CI | range 13.98 .. 29.38 MHz at tt (2.10x); every corner picks a code inside the range: met. The crossings (every process with both supply and temperature ends) are not run yet. Stretch row f0_top_slow 22.97 MHz at ss_hot against 35: out of reach with this DAC, as B4 predicts (printed, gates nothing) |

## Second reading of the plan

| Case | Test or run that covers it | State |
|---|---|---|
| 1 The model's cubic gm law reverses sign above sqrt(3) Vl and runs away on a 200 mV step | the model's tanh law and its 200 mV step check, written into the pending rows model and model_tanh | not built yet (listed) |
| 2 BUF1's stb probe sees the biquad's loop | stb: least margin over every 0 dB crossing up to 20 GHz, no figure without a downward crossing; own row buf1_own_crossing (>= 100 MHz) | handled: at tt the crossings are 14.1 MHz (71.5 deg, the biquad loop's) and 425 MHz (79 deg, BUF1's own); buf1_own_crossing 364 .. 505 MHz over the corners: met |

The fault planted with the first circuit, tests/faults/ota_mirror_diode_on_output.patch
(the OTA mirror's diode on the output side), is caught by function_tt: pass_db
-36.6 dB (signoff run, faults).
