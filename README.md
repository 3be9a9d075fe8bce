# COPAL

COPAL is a power-gated, tunable second-order gm-C lowpass filter, a hard macro
for SKY130 (sky130A, 1.8 V devices): a 20 MHz pole at Q = 0.707 for one baseband
path (I or Q) of a wideband zero-IF receiver. It is the three-input, one-output
biquad of two voltage differencing buffered amplifiers (VDBAs: an OTA feeding a
capacitor node, then a closed-loop unity-gain buffer) and two grounded MIM
capacitors, biased by a cascode mirror from an outside reference current, tuned
by a 4-bit binary current DAC on both gm, and shut off by a power-down pin.

The whole filter is built as transistors: hand-written SPICE on the kit's
sky130_fd_pr devices with junction areas, and the core (both VDBAs, their
power-down clamps and the two capacitors) drawn in Magic over the kit's device
generators (layout/), DRC-clean in KLayout's and Magic's decks and LVS-matched.
Every row is simulated with Magic's extraction of that drawn core inside the whole
filter; the bias block is still a schematic with estimated wire loads. A
Verilog-A model (model/, OpenVAF) carries Gm against code and temperature, the
buffers' gain and output resistance, the OTAs' tanh compression and a smooth
enable; its parameters are fitted at each corner from block runs of the same
netlists, and its f0 agrees with the transistors' within 2.4 % at every corner.
The datasheet is docs/datasheet.md.

## Block diagram

```
              in2 (LP: vss)                        in3 (LP: vss)
                 |                                    |
                === C1 = 2 pF                        === C2 = 1 pF
                 |                                    |
 in1 -->[p OTA1 z]--z1--[BUF1 w1|fb1]--w1-->[p OTA2 z]--z2--[DRV out|fb2]--> out --| 1 pF
        [n       ]                           [n       ]   |
          ^                                    ^          |
          +------------------------------------+----------+    both n inputs on z2
 iref ------>[ copal_bias: cascode mirror, 4-bit binary DAC ]--vbt--> OTA tails (11 : 14 units)
 code3..0 -->[                                              ]--vbb--> buffer tails
 pd -------->[ pd buffers, clamp-release delay              ]--pdb, rel--> core switches
```

    out/in1 = gm1 gm2 / (s^2 C1 C2 + s C1 gm2 + gm1 gm2)
    w0 = sqrt(gm1 gm2 / (C1 C2)),   Q = sqrt(gm1 C2 / (gm2 C1))

| Cell (cells/) | What it is |
|---|---|
| copal_ota | lvt NMOS pair in weak inversion (40 or 48 x 0.2 um), NMOS cascodes biased by an lvt NMOS diode on the common source, lvt PMOS mirror load in strong inversion, standard-Vt tail of nt unit fingers (W 4 L 2) on vbt |
| copal_buf | BUF1: single-stage unity-gain buffer z1 -> w1, 100 uA, standard-Vt L 0.2 mirror, 55 fF local compensation |
| copal_drv | DRV: the same topology for the 1 pF load, 340 uA, compensated by its load |
| copal_caps | C1 = 4 and C2 = 2 units of cap_mim_m3_1 (0.5 pF each) |
| copal_core | both OTAs, BUF1, DRV, the capacitors, a ~100 fF feed-forward capacitor from in1 to z1, the lvt power-down transmission gates; w1/fb1 and out/fb2 as separate ports |
| copal_bias | low-voltage cascode NMOS diode on iref, DAC tail line Iu (11 + code), self-cascoded buffer line vbb, pd buffers, clamp-release delay rel |
| copal | the macro: copal_bias + copal_core, fb1 = w1, fb2 = out |

| Layout (layout/) | What it draws |
|---|---|
| copal_core.tcl | the core, 284.15 x 86 um: places the four blocks below and the feed-forward MIM (7 x 7 um, in1 to z1) and wires them with explicit metal2 tracks and metal3 risers; writes build/layout/copal_core.gds (`make layout`) |
| copal_ota.tcl | both OTAs in one cell, 51.3 x 32 um: each pair (8 + 8 fingers, 5 um in OTA1, 6 um in OTA2) ABBA common-centroid with end dummies in its own guard ring, the 11 + 14 tail units and both cascode-bias units interleaved on vbt in two rows of 16 and 15 slots with end dummies |
| copal_buf.tcl | BUF1, DRV (pairs ABBA common-centroid, end dummies, guard rings) and the clamps |
| copal_caps.tcl | C1 and C2 in a 3 x 2 common-centroid array (C1 C2 C1 / C1 C2 C1) inside a ring of 14 dummy units |

![the drawn core](docs/layout.png)

## Results

Figures from the whole sign-off run (`signoff run signoff/copal.toml` of `make
check`: five corners, 30 fixed-seed mismatch samples at tt, each run on Magic's
extraction of the drawn copal_core with the bias schematic). signoff's own table
labels these "met on the schematic", since copal_bias is not drawn; each run's
cells.spice reads "copal_core, extracted by Magic". The schematic column is the
last whole run before the layout (9 : 14 tails, estimated wire loads in place of
the drawing, otherwise the same circuits). Each row's bench is in benches/.

| Row (limit) | Bench | Extracted core, tt | Extracted core, worst of five corners | Schematic, worst | Model | State |
|---|---|---|---|---|---|---|
| f0 after trim (19..21 MHz) | trim | 19.78 MHz, code 7 | 19.71 (ss_cold) .. 20.32 (ss_hot); codes 2 (ff_cold) .. 14 (ss_hot) | 19.61 .. 20.53 | not run (the model is not trimmed) | met |
| f0 after trim, 30 mismatch samples (19..21 MHz; project row) | trim | 19.46 .. 20.46 | (tt only) | 19.47 .. 20.52 | not modelled (no mismatch) | met |
| Q before trim, mid code (0.601..0.813) | ac | 0.710 | 0.691 (ss_hot) .. 0.734 (ff_cold) | 0.693 .. 0.733 | 0.707 at tt; 0.689 (ss_hot) .. 0.729 (ff_cold) (model bench) | met |
| Q, 30 mismatch samples (0.601..0.813) | ac | 0.690 .. 0.731 | (tt only) | 0.693 .. 0.729 | not modelled | met |
| THD, 2 MHz, 200 mVpp, mid code (<= -40 dBc) | thd | -55.8 dBc | -51.6 (ss_cold) | -53.0 | -70.4 at tt, HD3 alone (`make records`) | met |
| THD at codes 0 and 15 (<= -40 dBc; project row) | thd | -52.0 (code 0) | -45.2 (ss_hot, code 0) | -47.9 | not run | met |
| Output noise, 1 kHz-20 MHz (<= 400 uVrms) | noise | 82 uVrms | 101 (ss_hot) | 101 | not modelled | met |
| Supply power, mid code, iref excluded (<= 1.6 mW) | power | 0.95 mW | (tt only) | 0.95 | 0.95 (its fitted supply current) | met |
| Power-down current (<= 1 uA) | pd | 0.012 uA | 0.047 (ff_hot) | 0.044 | not modelled | met |
| Enable to 2 mV (<= 1 us) | enable | 0.31 us | 0.35 (ss_cold) | 0.35 | not modelled (its enable is immediate) | met |
| 2 MHz tone gain (-1..+1 dB) | func | -0.42 dB | -0.50 (ss_cold) | -0.47 | not run | met |
| 200 MHz tone rejection (>= 26 dB) | func | 39.7 dB | 36.5 (ff_cold) | 36.4 | not run | met |
| Buffer phase margin (>= 60 deg) | stb | 70.7 deg | 69.9 (ff_cold) | 69.9 | not modelled | met |
| BUF1's own loop crossing (>= 100 MHz; project row) | stb | 597 MHz | 501 (ss_hot) | 612 | not modelled | met |
| f0 at top code, ss_hot (stretch, >= 35 MHz) | trim | 27.3 MHz | 21.0 (ss_hot) | 22.1 | 20.99 at ss_hot (model bench) | missed (stretch, gates nothing) |
| Model f0 against the transistors, codes 0, 8, 15 (<= 3 %) | model | 0.45 % | 2.37 % (ff_hot, code 8) | - | (the row compares the two) | met |
| Model's 200 mV step against the transistors (<= 1 %; project row) | model | 0.04 % | 0.12 % (ss_cold) | - | (the row compares the two) | met |

The model column is the model bench (`signoff sim signoff/copal.toml model`, the
same run as CI's model rows: the model fitted at each corner from that corner's
block runs on the extracted core and the bias schematic, then run in the same
fixture) unless it names `make records`. f0 at mid code: transistors 20.75 MHz at
tt (15.95 ss_hot .. 27.68 ff_cold), model 20.66 (15.88 .. 27.55).

The drawn core alone (`signoff run signoff/core.toml`): zero DRC errors (KLayout,
Magic), LVS match, C-only extraction, 22,102 um2; core_function (the 2 MHz tone
through the whole filter on the extracted core) -0.42 .. -0.50 dB over the five
corners: SIGNOFF PASS.

Other figures of the same run, extracted core: f0 at mid code 20.75 MHz at tt
(15.95 ss_hot .. 27.68 ff_cold); trim range 12.68 .. 27.29 MHz at tt (2.15x);
DC gain -0.36 dB; output DC offset from in1 -3.1 mV at tt, -10.0 mV at ss_cold,
+5.5 mV at ff_hot, and over the 30 mismatch samples of the schematic run -3.7 mV
mean, 5.4 mV sigma, -15.6 .. +6.5 mV (a zero-IF receiver takes it to its ADC);
iref pin 0.64 V (0.70 V at ss_cold); clamp error at the end of a 2 us power-down
slot under 0.03 mV at every corner.

Q moves with the code: at tt 0.683 (code 0), 0.710 (code 8), 0.731 (code 15);
0.704 .. 0.757 at ff_cold, 0.666 .. 0.710 at ss_hot (the trim sweeps of the same
run, extracted). The 9 : 15 tail ratio centres a rise of the measured Q that comes
from node parasitics and buffer lag: equal tails gave Q 0.946 in the first cut, and
the drawing's wiring moved it again. Q at the picked code (q_trimmed) 0.698 ..
0.720. The trimmed codes run from 2 (ff_cold) to 14 (ss_hot): two codes of room at
the bottom and 1.3 at the top (code 15 gives 21.0 MHz at ss_hot).

Over temperature and amplitude (`make records`, docs/records.md; extracted core,
bias schematic, typical process): a part trimmed once at 27 C, 1.8 V (code 7,
19.78 MHz) is +17.9 % at -40 C and -14.4 % at 85 C with the constant 10 uA
reference (-0.26 %/K mean), so it holds 19..21 MHz only from about 4 to 43 C; a
reference current proportional to absolute temperature (10 uA at 27 C) holds
-6.0 % (-40 C) .. +0.6 % (85 C). The specification's f0 row trims at each corner:
re-trimmed at each point of -40..85 C x 1.7..1.9 V, the trim picks codes 4 .. 11
and lands at 19.61 .. 20.43 MHz. THD at 2 MHz, mid code, rises from -68.1 dBc at
50 mVpp to -49.1 dBc at 400 mVpp, HD2 ahead of HD3 throughout.

The same records carry the model's columns (`make records`: the model bench fits the
parameters at tt, then records/model_*.sp run the model in the same fixture with the
same measurement). The model carries temperature only in its OTAs' Gm (an exponent
fitted at 27 and 42 C), yet its f0 at code 7 stays within -0.62 .. +1.17 % of the
transistors' at all five temperatures with either reference (its Q within -2.0 ..
+2.3 %: it drifts more, 0.731 at -40 C to 0.687 at 85 C with the constant reference,
against the transistors' 0.715 .. 0.701). Drawn every 5 K, it holds 19..21 MHz from
about 1 to 42 C with the constant reference and from -37 to 85 C with the PTAT one.
It does not stand for the distortion: its tanh law is odd, so it makes HD3 alone,
-70.4 dBc at 200 mVpp against the transistors' HD2-led -55.8 dBc.

![f0 against temperature at code 7: the model every 5 K, the transistors' points](docs/records_f0_temp.png)

![out/in1 at mid code, tt](docs/response.png)
![f0 against code, tt](docs/trim.png)

Both plots are generated by `make` (tools/plot_response.gp, tools/plot_trim.gp)
from the ac and trim runs at tt, extracted core; docs/layout.png by
tools/layout_png.py from the GDS that `make layout` writes.

The datasheet's curves are generated by `make curves` (tools/plot_codes.gp,
tools/plot_f0_corners.gp, tools/plot_noise.gp, tools/plot_enable.gp) from
`signoff sim signoff/copal.toml BENCH --corner C` on the extracted core: the trim
bench at each of the five corners (its 16 sweeps at tt for the response; mismatch
samples left out), the noise and enable benches at tt.

![out/in1 at codes 0, 8 and 15, tt](docs/response_codes.png)
![f0 against code at the five corners](docs/f0_corners.png)
![output noise density, mid code, tt](docs/noise.png)
![power-down slot and wake-up, mid code, tt](docs/enable.png)

In that enable run (tt, extracted core) out sits at in1 through the power-down
slot; it dips to 0.868 V as pd rises and to 0.821 V 0.10 us after pd falls, before
rel releases the clamps (0.30 us after the edge), and is within 2 mV of its final
0.897 V 0.31 us after the edge.

## What sets the design apart

- The OTA input pairs run in weak inversion (gm/Id about 24 at tt), so gm is
  proportional to the tail current and f0 is nearly linear in the DAC code: a
  plain binary DAC with the tail line at Iu (11 + code) gives near-uniform steps
  and a range of 2.15x (extracted, tt).
- Q is set by ratios: C2 / C1 (units of one capacitor, common-centroid) and the
  tails of the two OTAs drawn as 11 : 14 interleaved unit fingers on one DAC
  line (each pair carries one unit less, which its cascode bias returns to the
  common source); that ratio centres Q against the node parasitics. Q still
  moves a little with the code.
- Nothing hangs on the OTAs' common sources: OTA1's inputs both carry the
  signal, so a capacitor there (the first cut's CT) modulated the tail and made
  HD2. The in1 feedthrough it cured, through OTA1's pair Cgs into z2, is taken
  back by a feed-forward capacitor from in1 to z1, whose zero cancels most of the
  lag of the feedthrough's zero pair.
- Power-down parks z1, z2, w1 and out at in1 through transmission gates that
  open only after the bias is up, so wake-up is a small-signal settle.

## The two commands

    make          the main job: the drawn core (`make layout`), then the whole filter
                  at typical on it (ac, trim and func through `signoff sim`), the
                  two plots and the layout picture in docs/
    make check    CI: the drawn core, the model (`make model`: OpenVAF), the tcltest
                  suites (trim, model fit), then `signoff run` whole on each
                  configuration in signoff/, then the pending list

`make curves` redraws the datasheet's curves (trim at the five corners, noise and
enable at tt, extracted core); `make model-params` writes the model's parameters at
the five corners; `make datasheet` the datasheet's rows from the last `make check`. `make test` runs the tcltest suite alone; `make bench B=NAME C=CORNER` runs one
bench at one corner; `make layout` draws the core into build/layout/ (never
committed). Outside CI: `make headroom` (docs/headroom.md: Vds - Vdsat of every
signal-path device at the trough and crest of the swing, five corners and eight
crossings, schematic) and `make crossings` (docs/crossings.md: every bench at the
crossings of the specification's ranges, extracted core) and `make records`
(docs/records.md, extracted core: THD against amplitude, f0 against temperature at
the code trimmed at tt with a constant and a PTAT reference current, and the trim
over -40..85 C x 1.7..1.9 V; the model, fitted at tt in the same run, beside the
first two, and its f0 every 5 K in docs/records_f0_temp.png; about two and a half
minutes). `.ci/run` installs what
the checks need and calls `make check`. Without PDK_ROOT (holding sky130A) or with
a tool missing (ngspice, signoff, tclsh, gnuplot, openvaf, magic, netgen, klayout), make
stops with a clear message and a non-zero exit.

## Sign-off

The project needs `signoff`, the installed sign-off command (`signoff help`):
`signoff run signoff/copal.toml` runs every bench at the five corners of
signoff/copal.limits.toml, the locked copy of the specification's limits, plus
the mismatch run and the planted faults, and holds each figure to its row;
`signoff run signoff/core.toml` judges the drawn core (DRC, LVS, extraction, the
row core_function at every corner) and its planted layout fault. Only a last line
of SIGNOFF PASS is signed off. Both configurations end SIGNOFF PASS (`.ci/run` on a
clean clone at commit 05c1dab: 18 of 18 rows and 3 of 3 faults in copal.toml; DRC, LVS,
extraction, 2 rows and the layout fault in core.toml). signoff/pending lists what is
open, each row with its figure and reason: no row is open; it keeps the note on the
stretch row f0_top_slow (printed, gating nothing).

The model bench (benches/model.sh, a command bench over copal_core and
copal_bias) builds on `make model`, which signoff/copal.toml loads in every
simulation ([spice] osdi). The planted faults: the OTA mirror's diode on the
output side (schematic and drawn OTA; row function_tt), the DAC's most significant
bit built with half its units (bias schematic; the model's fitted code law then
misses f0 at code 8, row model_f0), the model's OTA law written as the cubic series
in place of the tanh (row model_step: the 200 mV step runs away), and one of C2's
units drawn on z1 (layout; lvs in signoff/core.toml).

## Files

- cells/: the circuits, one block a file. layout/: the drawn core, one block a
  file. benches/: the ngspice decks and the trim command bench. tools/trim.tcl:
  the trim measurement (product code), tested by tests/trim.test on cases in
  tests/cases/ (written here by tests/cases/make_cases.tcl). tools/model_fit.tcl:
  the model fit and its comparison with the transistors (product code), tested by
  tests/model_fit.test on cases in tests/cases/model/ (written by
  tests/cases/make_model_cases.tcl from the known parameters of
  tests/cases/model_truth.tcl). tools/datasheet_rows.py: the datasheet's rows table,
  tested by tests/datasheet_rows.test on the small run output in tests/cases/datasheet/.
  tests/misses.txt lists the tests that fail on a
  known fault of the product code, each with its cause.
- model/: the Verilog-A model, one block a file (copal_vdba.va, copal_bias.va), the
  macro wired of them (copal.spice, subcircuit copal_model, the transistor macro's
  ports), its fitted parameters at the five corners (model/params/, generated by
  `make model-params`) and a whole deck that runs it (model/example.sp). benches/model.sh with model_blocks.sh and model_filter.sh:
  the model bench (blocks in place, fit, model against transistors).
- tests/faults/: planted faults, each a patch that the sign-off applies to a copy:
  the OTA mirror's diode on the output side (schematic and layout; function_tt),
  the DAC's MSB with half its units (bias schematic; model_f0), the model's OTA law
  as a cubic (model; model_step) and one of C2's units drawn on z1 (layout; lvs).
- docs/datasheet.md: the datasheet (its rows table generated by
  tools/datasheet_rows.py, `make datasheet`, from the last `make check`).
- records/records.toml and tools/records.sh: the crossings and the headroom
  record (generated docs/crossings.md, docs/headroom.md); tools/records_long.sh,
  records/ac_ptat.sp (the ac deck with a PTAT reference current) and the model's
  decks records/model_ac.sp, model_ac_ptat.sp and model_thd.sp: the long records
  (generated docs/records.md, and docs/records_f0_temp.png by tools/plot_f0_temp.gp).
- docs/review.md: every design-review finding and the test or run that covers
  it. docs/failures.md: design failures met, with cause and fix.
