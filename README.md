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
netlists, and the f0 of its pole pair agrees with the transistors' within 0.6 % at
every corner.
The datasheet is doc/datasheet.md.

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
| copal_bias | low-voltage cascode NMOS diode on iref, DAC tail line Iu (10 + code) through a 10 : 9 PMOS turnaround, self-cascoded buffer line vbb, pd buffers, clamp-release delay rel |
| copal | the macro: copal_bias + copal_core, fb1 = w1, fb2 = out |

| Layout (layout/) | What it draws |
|---|---|
| copal_core.tcl | the core, 284.15 x 86 um: places the four blocks below and the feed-forward MIM (7 x 7 um, in1 to z1) and wires them with explicit metal2 tracks and metal3 risers; writes build/layout/copal_core.gds (`make layout`) |
| copal_ota.tcl | both OTAs in one cell, 51.3 x 32 um: each pair (8 + 8 fingers, 5 um in OTA1, 6 um in OTA2) ABBA common-centroid with end dummies in its own guard ring, the 11 + 14 tail units and both cascode-bias units interleaved on vbt in two rows of 16 and 15 slots with end dummies |
| copal_buf.tcl | BUF1, DRV (pairs ABBA common-centroid, end dummies, guard rings) and the clamps |
| copal_caps.tcl | C1 and C2 in a 3 x 2 common-centroid array (C1 C2 C1 / C1 C2 C1) inside a ring of 14 dummy units |

![the drawn core](doc/layout.png)

## Results

f0 and Q are those of the dominant pole pair of out/in1: tools/pole.tcl fits
K exp(-s tau) / (s^2/w0^2 + s/(Q w0) + 1) to the complex response up to 1.5 times its
-3 dB frequency. The -90 degree crossing of the phase is not f0 here: poles and zeros
far above the pair (DRV's lag, the in1 feedthrough through OTA1's pair, the mirrors)
delay the response by about 1 ns, so the crossing sits 7 to 11 % below the pair
(19.30 against 21.16 MHz at tt, mid code). The benches print the delay, the -3 dB
frequency and the crossing beside the pair.

The table gives the figures of the whole sign-off run (`signoff run
signoff/copal.toml` at commit 527317f: five corners, 30 fixed-seed mismatch samples at
tt), each run on Magic's extraction of the drawn copal_core with the bias schematic.
signoff's own table labels these "met on the schematic", since copal_bias is not
drawn; each run's cells.spice reads "copal_core, extracted by Magic". The model column
is the model bench of the same run (the model fitted at each corner from that corner's
block runs, then run in the same fixture) unless it names `make records`. Each row's
bench is in benches/.

| Row (limit) | Bench | Extracted core, tt | Extracted core, five corners (worst) | Model | State |
|---|---|---|---|---|---|
| f0 after trim (19..21 MHz) | trim | 20.03 MHz, code 7 | 19.46 (ss_cold) .. 20.26 (ss_hot); codes 2 (ff_cold) .. 13 (ss_hot) | not run (the model is not trimmed) | met |
| f0 after trim, 30 mismatch samples (19..21 MHz; project row) | trim | 19.45 .. 20.54, codes 6 .. 8 | (tt only) | not modelled (no mismatch) | met |
| Q before trim, mid code (0.601..0.813) | ac | 0.706 | 0.690 (ss_hot) .. 0.727 (ff_cold) | within 0.55 % of the transistors' (model bench) | met |
| Q, 30 mismatch samples (0.601..0.813) | ac | 0.689 .. 0.722 | (tt only) | not modelled | met |
| THD, 2 MHz, 200 mVpp, mid code (<= -40 dBc) | thd | -54.5 dBc | -51.5 (ss_hot) | HD3 alone (`make records`) | met |
| THD at codes 0 and 15 (<= -40 dBc; project row) | thd | -46.0 (code 0) | -43.0 (ss_hot, code 0) | not run | met |
| Output noise, 1 kHz-20 MHz (<= 400 uVrms) | noise | 86 uVrms | 104 (ss_hot) | not modelled | met |
| Supply power, mid code, iref excluded (<= 1.6 mW) | power | 0.95 mW | (tt only) | its fitted supply current | met |
| Power-down current (<= 1 uA) | pd | 0.018 uA | 0.056 (ff_hot) | not modelled | met |
| Enable to 2 mV (<= 1 us) | enable | 0.34 us | 0.39 (ss_cold) | not modelled (its enable is immediate) | met |
| 2 MHz tone gain (-1..+1 dB) | func | -0.39 dB | -0.46 (ss_cold) | not run | met |
| 200 MHz tone rejection (>= 26 dB) | func | 42.3 dB | 40.7 (ff_hot) | not run | met |
| Buffer phase margin (>= 60 deg) | stb | 66.5 deg | 65.4 (ff_cold) | not modelled | met |
| BUF1's own loop crossing (>= 100 MHz; project row) | stb | 464 MHz | 395 (ss_hot) | not modelled | met |
| f0 at top code, ss_hot (stretch, >= 35 MHz) | trim | 28.99 MHz | 21.94 (ss_hot) | - | missed (stretch, gates nothing) |
| Model f0 against the transistors, codes 0, 8, 15 (<= 3 %) | model | 0.42 % | 0.59 % (ff_cold, code 15) | (the row compares the two) | met |
| Model's 200 mV step against the transistors (<= 1 %; project row) | model | 0.035 % | 0.11 % (ff_cold) | (the row compares the two) | met |

The pole pair at mid code and its delay, from the same run's ac bench (extracted):

| Corner | f0 (MHz) | Q | delay (ns) | -3 dB (MHz) | -90 degree crossing (MHz) |
|---|---|---|---|---|---|
| tt | 21.16 | 0.706 | 1.09 | 21.11 | 19.30 |
| ss_hot | 16.01 | 0.690 | 1.14 | 15.61 | 14.83 |
| ff_cold | 29.55 | 0.727 | 1.01 | 30.34 | 26.40 |
| ss_cold | 21.79 | 0.696 | 0.97 | 21.45 | 19.99 |
| ff_hot | 20.95 | 0.716 | 1.22 | 21.19 | 18.96 |

The drawn core alone (`signoff run signoff/core.toml`, the same commit): zero DRC
errors (KLayout, Magic), LVS match, C-only extraction, 284.15 x 86 um (24,437 um2);
core_function (the 2 MHz tone through the whole filter on the extracted core) -0.39 ..
-0.46 dB over the five corners: SIGNOFF PASS.

Other figures of the same run, extracted core: trim range 12.04 .. 28.99 MHz at tt
(2.41x); DC gain -0.35 dB; output DC offset from in1 -3.3 mV at tt, -9.9 mV at
ss_cold, +4.8 mV at ff_hot, -10.8 .. +6.3 mV over the 30 mismatch samples (a zero-IF
receiver takes it to its ADC); iref pin 0.64 V (0.70 V at ss_cold); clamp error at the
end of a 2 us power-down slot under 0.03 mV at every corner. Q moves a little with the
code: at tt 0.694 (code 0), 0.706 (code 8), 0.716 (code 15); 0.712 .. 0.741 at
ff_cold, 0.680 .. 0.698 at ss_hot (the trim sweeps); at the picked code it is 0.694 ..
0.716. Each end of the trim keeps about 3.5 % of room: ff_cold would pick code 1 were
f0 3.8 % higher, ss_hot code 14 were it 3.3 % lower. At every crossing of the
specification's ranges (`make crossings`, doc/crossings.md) every row is met, with
trimmed codes 3 .. 10. Headroom (`make headroom`, doc/headroom.md, schematic): every
signal-path device keeps at least 58 mV at mid code; at code 15 at the ss_cold trough
the two OTA tails keep 48.0 and 46.3 mV (doc/headroom.md says why).

Over temperature and amplitude (`make records`, doc/records.md; extracted core,
bias schematic, typical process): a part trimmed once at 27 C, 1.8 V (code 7,
20.03 MHz) is +20.4 % at -40 C and -13.3 % at 85 C with the constant 10 uA
reference (-0.27 %/K mean), so it holds 19..21 MHz only from about 10 to 48 C; a
reference current proportional to absolute temperature (10 uA at 27 C) holds
-5.0 % (-40 C) .. +2.4 % (85 C). The specification's f0 row trims at each corner:
re-trimmed at each point of -40..85 C x 1.7..1.9 V, the trim picks codes 4 .. 10
and lands at 19.58 .. 20.49 MHz. THD at 2 MHz, mid code, rises from -66.8 dBc at
50 mVpp to -47.7 dBc at 400 mVpp, HD2 ahead of HD3 throughout.

The same records carry the model's columns (`make records`: the model bench fits the
parameters at tt, then records/model_*.sp run the model in the same fixture, and
tools/pole.tcl fits both responses). The model carries temperature only in its OTAs'
Gm (an exponent fitted at 27 and 42 C), yet its f0 at code 7 stays within -0.54 ..
+2.01 % of the transistors' at all five temperatures with either reference (its Q
within -0.54 .. +2.06 %; both errors are largest at -40 C, the farthest from the fit).
Drawn every 5 K, it holds 19..21 MHz from about 9 to 46 C with the constant reference
and over the whole range with the PTAT one. It does not stand for the distortion: its
tanh law is odd, so it makes HD3 alone, -69.7 dBc at 200 mVpp against the
transistors' HD2-led -54.5 dBc.

![f0 against temperature at code 7: the model every 5 K, the transistors' points](doc/records_f0_temp.png)

![out/in1 at mid code, tt](doc/response.png)
![f0 against code, tt](doc/trim.png)

Both plots are generated by `make` (tools/plot_response.gp, tools/plot_trim.gp)
from the ac and trim runs at tt, extracted core; doc/layout.png by
tools/layout_png.py from the GDS that `make layout` writes.

The datasheet's curves are generated by `make curves` (tools/plot_codes.gp,
tools/plot_f0_corners.gp, tools/plot_noise.gp, tools/plot_enable.gp) from
`signoff sim signoff/copal.toml BENCH --corner C` on the extracted core: the trim
bench at each of the five corners (its 16 sweeps at tt for the response; mismatch
samples left out), the noise and enable benches at tt.

![out/in1 at codes 0, 8 and 15, tt](doc/response_codes.png)
![f0 against code at the five corners](doc/f0_corners.png)
![output noise density, mid code, tt](doc/noise.png)
![power-down slot and wake-up, mid code, tt](doc/enable.png)

## What sets the design apart

- The OTA input pairs run in weak inversion (gm/Id about 24 at tt), so gm is
  proportional to the tail current and f0 is nearly linear in the DAC code: a
  plain binary DAC with the tail line at Iu (10 + code) gives near-uniform steps
  and a range of 2.41x (extracted, tt).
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
                  two plots and the layout picture in doc/
    make check    CI: the drawn core, the model (`make model`: OpenVAF), the tcltest
                  suites (pole fit, trim, model fit, datasheet rows), then `signoff run` whole on each
                  configuration in signoff/, then the pending list

`make curves` redraws the datasheet's curves (trim at the five corners, noise and
enable at tt, extracted core); `make model-params` writes the model's parameters at
the five corners; `make datasheet` the datasheet's rows from the last `make check`. `make test` runs the tcltest suite alone; `make bench B=NAME C=CORNER` runs one
bench at one corner; `make layout` draws the core into build/layout/ (never
committed). Outside CI: `make headroom` (doc/headroom.md: Vds - Vdsat of every
signal-path device at the trough and crest of the swing, five corners and eight
crossings, schematic) and `make crossings` (doc/crossings.md: every bench at the
crossings of the specification's ranges, extracted core) and `make records`
(doc/records.md, extracted core: THD against amplitude, f0 against temperature at
the code trimmed at tt with a constant and a PTAT reference current, and the trim
over -40..85 C x 1.7..1.9 V; the model, fitted at tt in the same run, beside the
first two, and its f0 every 5 K in doc/records_f0_temp.png; about two and a half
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
clean clone at commit 5e9b84d, 8 min 27 s: 18 of 18 rows and 3 of 3 faults in
copal.toml, every figure the same as the signoff run at 527317f that the tables give;
DRC, LVS, extraction, 2 rows and the layout fault in core.toml). signoff/pending lists
what is open, each row with its figure and reason: no row is open; it keeps the note on
the stretch row f0_top_slow (printed, gating nothing) and names the later parts not
built yet (the drawn bias block, the drawn macro, the fully differential version).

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
  file. benches/: the ngspice decks and the trim command bench. tools/pole.tcl:
  the pole-pair fit that gives f0 and Q (product code), used by the trim, ac and
  model benches and tested by tests/pole.test on cases written by
  tests/cases/make_pole_cases.tcl; tools/trim.tcl: the trim measurement (product
  code), tested by tests/trim.test on cases in tests/cases/ (written here by
  tests/cases/make_cases.tcl). tools/model_fit.tcl:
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
- doc/datasheet.md: the datasheet (its rows table generated by
  tools/datasheet_rows.py, `make datasheet`, from the last `make check`).
- records/records.toml and tools/records.sh: the crossings and the headroom
  record (generated doc/crossings.md, doc/headroom.md); tools/records_long.sh,
  records/ac_ptat.sp (the ac deck with a PTAT reference current) and the model's
  decks records/model_ac.sp, model_ac_ptat.sp and model_thd.sp: the long records
  (generated doc/records.md, and doc/records_f0_temp.png by tools/plot_f0_temp.gp).
- doc/review.md: every design-review finding and the test or run that covers
  it. doc/failures.md: design failures met, with cause and fix.
