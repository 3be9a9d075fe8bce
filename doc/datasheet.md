# COPAL datasheet

COPAL is a power-gated, tunable second-order gm-C lowpass filter, a hard macro for
SKY130 (sky130A, 1.8 V devices): a 20 MHz pole at Q = 0.707 after trim, for one
baseband path (I or Q) of a wideband zero-IF receiver. Two voltage differencing
buffered amplifiers (VDBAs: a mirror-loaded OTA feeding a capacitor node, then a
closed-loop unity-gain buffer) and two MIM capacitors form the biquad; a cascode
mirror from an outside reference current biases it; a 4-bit binary current DAC tunes
both gm; a power-down pin shuts it off and parks its nodes at the input's level.

Every figure below says where it comes from:
- **extracted**: the drawn core (layout/copal_core.tcl) as Magic extracts it, inside
  the whole filter with the bias block as a schematic (copal_bias is not drawn; its
  schematic carries junction areas and estimated wire loads). This is what CI signs
  off (`make check`).
- **schematic**: the hand-written SPICE of cells/ with junction areas and estimated
  wire loads (named where used).
- **model**: the Verilog-A model (model/), fitted from the same corner's block runs.

Corners: tt (tt, 1.8 V, 27 C), ss_hot (ss, 1.7 V, 85 C, MIM high), ff_cold (ff,
1.9 V, -40 C, MIM low), ss_cold (ss, 1.7 V, -40 C, MIM high), ff_hot (ff, 1.9 V,
85 C, MIM low); the MIM capacitance moves +/-11.5 % with the transistors' extreme.

## Block diagram and transfer function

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

    out = (gm1 gm2 in1 + s C1 gm2 in2 + s^2 C1 C2 in3) / (s^2 C1 C2 + s C1 gm2 + gm1 gm2)
    w0 = sqrt(gm1 gm2 / (C1 C2)),   Q = sqrt(gm1 C2 / (gm2 C1))

The lowpass is out/in1 with in2 = in3 = vss. gm1 and gm2 both follow the DAC's tail
line Iu (10 + code): the OTA pairs run in weak inversion (gm/Id about 24 at tt), so f0
is nearly linear in the code, and Q, a ratio of capacitors and of two tails drawn as
11 : 14 unit fingers on one line, barely moves with it.

f0 and Q are those of the dominant pole pair of out/in1: the least-squares fit of
K exp(-s tau) / (s^2/w0^2 + s/(Q w0) + 1) to the complex response from the sweep's first
point up to 1.5 times its -3 dB frequency (tools/pole.tcl), f0 = w0 / 2 pi. The delay
tau stands for the poles and zeros far above the pair: DRV's lag, the in1 feedthrough
through OTA1's pair into z2 (most of its lag is taken back by the feed-forward capacitor
XCD from in1 to z1) and the mirrors' poles, about 1 ns in all. The phase's -90 degree
crossing is therefore not f0: it sits 7 to 11 % below the pair (19.30 against
21.16 MHz at tt, mid code). The table gives the pair at mid code with the delay, the
-3 dB frequency and the crossing (extracted, ac bench, `signoff run` at commit 527317f).

| Corner | f0 (MHz) | Q | delay (ns) | -3 dB (MHz) | -90 degree crossing (MHz) |
|---|---|---|---|---|---|
| tt | 21.16 | 0.706 | 1.09 | 21.11 | 19.30 |
| ss_hot | 16.01 | 0.690 | 1.14 | 15.61 | 14.83 |
| ff_cold | 29.55 | 0.727 | 1.01 | 30.34 | 26.40 |
| ss_cold | 21.79 | 0.696 | 0.97 | 21.45 | 19.99 |
| ff_hot | 20.95 | 0.716 | 1.22 | 21.19 | 18.96 |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.7 .. 1.9 V | the one supply |
| vss | supply | 0 V | ground |
| in1 | analog in | VCM = vdd/2, +/-100 mV (200 mVpp) | lowpass input; characterised from a 50 ohm source |
| in2, in3 | analog in | vss for the lowpass | bottom plates of C1, C2 (the biquad's other inputs: BP, HP) |
| out | analog out | VCM +/-100 mV | lowpass output, for a 1 pF load; held at in1 in power-down |
| iref | bias in | 10 uA pushed in; the pin sits at 0.64 V (tt), 0.70 V (ss_cold) | reference current; turn it off in power-down (the pin is pulled to vss) |
| code3..code0 | digital in | CMOS, vdd / vss | binary trim code; code 8 (1000) is mid code |
| pd | digital in | CMOS, vdd / vss | 1 = power-down |

COPAL has no clocked logic and no state: the code and pd pins are static CMOS inputs
(inverters at the pins, then the DAC's transmission gates and the power-down pull-ups
and pull-downs). Changed while enabled, the code moves the tail line within about 10 ns (schematic,
code 7 to 8 at tt, from the bias block's characterisation while it was designed; that
deck is not kept, see cells/copal_bias.spice).

## Operating conditions

| Condition | Range |
|---|---|
| supply vdd | 1.7 .. 1.9 V |
| temperature | -40 .. 85 C |
| reference current | 10 uA into iref (the characterisation fixture adds 10 Mohm from its own supply) |
| input | VCM = vdd / 2, 200 mVpp at most (the THD row's amplitude), from 50 ohm |
| load | 1 pF at out |
| code | 0 .. 15, picked by trim at each corner |

## Rows: limit, figure, margin, source

The rows of the specification and the project's own rows, from the last whole
sign-off run of `make check` (`signoff run signoff/copal.toml`, `signoff run
signoff/core.toml`; five corners, 30 fixed-seed mismatch samples at tt where a row asks
them). signoff's verdict "pass" on a copal row reads "met on the schematic" in its own
table because the bias block is a schematic; the core is simulated from its
extraction in every run. Margin is the distance of the worst figure to the nearest
limit, in the row's unit (negative: missed). The table is generated by
tools/datasheet_rows.py (`make datasheet`) from that run's build/signoff/*/spec/values.csv;
the one below is from `signoff run` of both configurations at commit 527317f, where
both ended SIGNOFF PASS and every planted fault was caught; `make check` (.ci/run) on a
clean clone at commit 5e9b84d gave the same values.

<!-- rows: begin (generated by tools/datasheet_rows.py from the last `make check`; do not edit by hand) -->
| Row | What | Limit | Figures (least .. greatest) | Worst at | Margin | Source | Verdict |
|---|---|---|---|---|---|---|---|
| f0_trimmed | Pole frequency after trim, 20 MHz +/-5%, extracted core | 19 .. 21 MHz | 19.46 .. 20.26 | ss_cold | 0.4605 | extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| q | Q before trim (mid code), 0.707 +/-15%, extracted core | 0.601 .. 0.813 | 0.6899 .. 0.7272 | ff_cold | 0.08581 | extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| q_mismatch | Q before trim in the fixed-seed mismatch run, every sample (30 mismatch samples) | 0.601 .. 0.813 | 0.6887 .. 0.7223 | tt sample 7 | 0.08767 | extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| thd | THD at 2 MHz, 200 mVpp, on transistors | <= -40 dBc | -57.45 .. -51.52 | ss_hot | 11.52 | extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| noise | Output noise integrated 1 kHz to 20 MHz (.noise), uVrms | <= 400 uV | 63.32 .. 104.1 | ss_hot | 295.9 | extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| power | Supply power at typical, mid code, reference current excluded (at tt) | <= 1.6 mW | 0.9521 .. 0.9521 | tt | 0.6479 | extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| pd_current | Power-down supply current, taken from a transient | <= 1 uA | 0.01325 .. 0.05591 | ff_hot | 0.9441 | extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| enable_settle | Enable edge to output within 2 mV of its final DC level | <= 1 us | 0.2927 .. 0.3874 | ss_cold | 0.6126 | extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| f0_top_slow | f0 at the top code (1111) at the slow corner (stretch; at ss_hot) | >= 35 MHz | 21.94 .. 21.94 | ss_hot | -13.06 | extracted core + bias schematic; `signoff run signoff/copal.toml` | stretch: missed |
| model_f0 | \|f0 of the Verilog-A model - f0 of the transistors\| / f0 of the transistors, same corner, both fitted pole pairs | <= 3 % | 0.3575 .. 0.5901 | ff_cold | 2.41 | model against extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| function_tt | Gain of a 2 MHz tone through the whole filter, typical corner (at tt) | -1 .. 1 dB | -0.3946 .. -0.3946 | tt | 0.6054 | extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| function | Gain of a 2 MHz tone through the whole filter | -1 .. 1 dB | -0.4575 .. -0.3946 | ss_cold | 0.5425 | extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| rejection_tt | A 200 MHz tone below the 2 MHz tone, typical corner (at tt) | >= 26 dB | 42.27 .. 42.27 | tt | 16.27 | extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| rejection | A 200 MHz tone below the 2 MHz tone | >= 26 dB | 40.67 .. 44.65 | ff_hot | 14.67 | extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| buffer_pm | Worst loop phase margin of the two unity-gain buffers | >= 60 deg | 65.44 .. 67.42 | ff_cold | 5.44 | extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| buf1_own_crossing | BUF1's last downward 0 dB crossing is found, far above f0 (not the biquad loop's crossing near f0) | >= 100 MHz | 394.7 .. 554.9 | ss_hot | 294.7 | extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| thd_codes | THD at 2 MHz, 200 mVpp, at the lowest and the highest code (at code [0, 15]) | <= -40 dBc | -60.44 .. -42.97 | ss_hot code=0 | 2.974 | extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| f0_trimmed_mismatch | Pole frequency after trim in the fixed-seed mismatch run, every sample (30 mismatch samples) | 19 .. 21 MHz | 19.45 .. 20.54 | tt sample 26 | 0.4458 | extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| model_step | The model's 200 mV in1 step against the transistors': overshoot within 1 point, final level within 1 % | <= 1 % | 0.03489 .. 0.1078 | ff_cold | 0.8922 | model against extracted core + bias schematic; `signoff run signoff/copal.toml` | pass |
| core_function | Gain of a 2 MHz tone through the whole filter, its core drawn and extracted | -1 .. 1 dB | -0.4575 .. -0.3946 | ss_cold | 0.5425 | extracted core; `signoff run signoff/core.toml` | pass |
<!-- rows: end -->

f0_top_slow is the specification's stretch row: printed, it gates nothing. With
N0 = 10 the DAC's range is (10 + 15) / 10 = 2.5 (2.41 measured at tt), and 35 MHz at
ss_hot's top code while ff_cold still trims down to 20 MHz would need about 3.2 (35 / 20
times the corners' spread of 1.85 at mid code)
(the design review's B4); signoff/pending keeps the note.

The drawn core (`signoff run signoff/core.toml`): zero DRC errors in KLayout's and
Magic's decks, LVS matched (Netgen), C-only extraction; the planted layout fault (one
C2 unit drawn on z1) fails LVS.

## Curves

![out/in1 at codes 0, 8 and 15, tt](response_codes.png)

The response at codes 0, 8 and 15 at tt (extracted; `make curves`, the trim bench's
sweeps). f0 (the fitted pole pair) 12.04, 21.16 and 28.99 MHz, Q 0.694, 0.706 and
0.716.

![f0 against code at the five corners](f0_corners.png)

f0 against code at the five corners (extracted; `make curves`, the trim bench at
each corner), with the 19..21 MHz band. Trimmed codes: 7 (tt), 13 (ss_hot), 2
(ff_cold), 6 (ss_cold), 7 (ff_hot).

![THD against amplitude](records_thd_amp.png)

THD, HD2 and HD3 at 2 MHz against the amplitude at in1, mid code, tt: the transistors
(extracted) and the model (`make records`, doc/records.md). The transistors' THD is
their HD2: -66.8 dBc at 50 mVpp, -54.5 at 200 mVpp, -47.7 at 400 mVpp. The model has
no HD2 (see the model's limits below).

![output noise density](noise.png)

Output noise density, mid code, tt (extracted; `make curves`, benches/noise.sp);
86 uVrms from 1 kHz to 20 MHz.

![power-down slot and wake-up](enable.png)

The power-down slot and the wake-up, mid code, tt (extracted; `make curves`,
benches/enable.sp): 1 us enabled, 2 us in power-down, then the enable edge. out sits at
in1 through the slot; it dips to 0.867 V as pd rises and to 0.849 V 0.12 us after pd
falls, before rel releases the clamps 0.32 us after the edge; it is within 2 mV of its
final 0.897 V 0.34 us after the edge (enable_settle, limit 1 us).

![the drawn core](layout.png)

The drawn core, 284.15 x 86 um (`make layout`, tools/layout_png.py).

## Supply current and area

| Block | Current at tt, mid code | Source |
|---|---|---|
| DRV (output driver, 1 pF) | 346.0 uA (its tail) | schematic, `make headroom` |
| BUF1 | 101.9 uA (its tail) | schematic, `make headroom` |
| OTA2 | 24.12 uA (its tail: 14 units, one of them the cascode bias's) | schematic, `make headroom` |
| OTA1 | 18.95 uA (its tail: 11 units, one of them the cascode bias's) | schematic, `make headroom` |
| bias block and the OTAs' cascode bias mirrors | 38.0 uA (the rest) | the total less the four tails |
| total, iref excluded | 528.9 uA, 0.952 mW | extracted, power bench (`signoff run`) |
| power-down | 0.018 uA at tt, 0.056 uA at ff_hot | extracted, pd bench (`signoff run`) |

Headroom (Vds - Vdsat of every signal-path device at the trough and crest of the
200 mVpp swing, schematic, `make headroom`, doc/headroom.md): at least 58.2 mV at mid
code over the five corners and eight crossings (DRV's tail at the ss_cold trough), and at
least 58.8 mV at code 0. At code 15 the two OTA tails keep 48.0 and 46.3 mV at the
ss_cold trough, where no part trims (ss_cold trims to code 6); doc/headroom.md says why.

The tails move with the corner by a few percent (doc/headroom.md) and the OTA tails
with the code (Iu (10 + code)): the total is 499 uA at code 0 and 555 uA at code 15
(tt, extracted, the model bench's operating points).

Area: the drawn core (both VDBAs, their clamps, the two capacitors and XCD) is
284.15 x 86 um, 24,437 um2. The bias block is not drawn yet: its area is not known.

## How to trim

Trim is per part and per temperature: measure f0 at each code and pick the code whose
f0 lies closest to 20 MHz. The project's own measurement (benches/trim.sh with
tools/trim.tcl) sweeps out/in1 at all 16 codes, fits each sweep's pole pair
(tools/pole.tcl) and picks the code whose fitted f0 lies nearest. A production test
needs the complex response at a handful of frequencies up to about 1.5 f0 at each code;
the phase's -90 degree crossing alone reads 7 to 11 % low and would pick a code too
high.

| Where | Picked code | f0 after trim | Source |
|---|---|---|---|
| the five corners | 2 (ff_cold) .. 13 (ss_hot) | 19.46 .. 20.26 MHz | extracted, `signoff run` |
| 30 mismatch samples at tt | 6 .. 8 | 19.45 .. 20.54 MHz | extracted, `signoff run` |
| the eight crossings | 3 .. 10 | 19.58 .. 20.50 MHz | extracted, `make crossings` |
| typical process, -40 .. 85 C x 1.7 .. 1.9 V (15 points) | 4 .. 10 | 19.58 .. 20.49 MHz | extracted, `make records` |

**Re-trim over temperature.** With the constant 10 uA reference, f0 at a fixed code
falls about 0.27 %/K (weak-inversion gm goes as 1/T): a part trimmed once at 27 C
(code 7, 20.03 MHz) is +20.4 % at -40 C and -13.3 % at 85 C, and holds 19..21 MHz only
from about 10 to 48 C (extracted, `make records`). Either re-trim when the temperature
has moved by about 15 K, or feed iref from a reference proportional to absolute
temperature (PTAT, 10 uA at 27 C): then a part trimmed once at 27 C stays within
-5.0 % (-40 C) .. +2.4 % (85 C), inside 19..21 MHz over the whole range (extracted,
`make records`). **A PTAT reference holds f0 without re-trim; a constant reference needs
a re-trim.** Q stays within 0.70 .. 0.71 over temperature with either reference.

## The model

model/copal_vdba.va (one VDBA) and model/copal_bias.va (the bias's code law, the
reference pin and the enable), wired as the macro in model/copal.spice, subcircuit
`copal_model`, with the same ports as the transistor macro:

    X1 vdd vss in1 in2 in3 out iref code3 code2 code1 code0 pd copal_model

**Build.** `make model` compiles both with OpenVAF into build/model/copal_vdba.osdi and
copal_bias.osdi. ngspice loads them before it parses the deck: `pre_osdi FILE` in a
control section of the deck, or `osdi FILE` in a .spiceinit. model/example.sp is a whole
deck (run from the project's root: `ngspice -b model/example.sp`): the model with the tt
parameters in the characterisation's fixture, out/in1 at mid code, written to
build/example_h.dat; `tclsh tools/pole.tcl build/example_h.dat` then gives f0 21.08 MHz
and Q 0.708 (model; the transistors give 21.16 MHz and 0.706 there).

**Parameters.** `make model-params` runs the model bench at the five corners and writes
each corner's fitted parameters to model/params/CORNER.spice (generated; each file
names its run): `.param copal_c1 copal_c2 copal_cx copal_cf1 copal_cf2 copal_rf2` and
the model cards `copal_bias_fit`, `copal_vdba1_fit`, `copal_vdba2_fit`. Include one of
them before model/copal.spice.

**Equations** (model/copal_vdba.va, per VDBA; r is the tail line against its value at
code 8 with the fit's reference current):

    r        = (I(iref) / iref0) (10 + code) / 18                   (copal_bias.va)
    gm       = gm8 r^agm (T / tfit)^-xt
    i_ota    = gm vl tanh((V(p) - V(n) - vos) / vl) en               (third-order term: gm vd^3 / (3 vl^2))
    i_z + td di_z/dt + (td^2 / 3) d2i_z/dt2 = i_ota,  td = td8 r^atd (the excess phase as a delay)
    I(z)     = -i_z + go8 r^ago (V(z) - vz0) + cz dV(z)/dt + cb d(V(z) - V(w))/dt
    V(zd) + tsag dV(zd)/dt = V(z) + tsag (1 - sag) dV(z)/dt          (the buffer's sag)
    V(zf) + taub dV(zf)/dt = V(zd);   I(w) = en (V(w) - vw0 - a (V(zf) - vz0)) / rout
    en       = (1 + tanh((vdd/2 - V(pd)) / vsw)) / 2                (copal_bias.va: no transition())
    power-down: z and w tied to in1 through rclamp (1 - en)

model/copal.spice adds the filter capacitors and three floating branches: cx from z1 to
z2, cf1 from in1 to z1 (the feed-forward capacitor XCD and wiring), and cf2 in series
with rf2 from in1 to z2. OTA1's pair carries in1 through its common source into z2, and
the common source's impedance gives that branch a real part that grows as f^2.

**Fit** (benches/model.sh, tools/model_fit.tcl): at each corner the model bench
simulates the blocks in place in the signed-off netlist (the extracted core and the bias
schematic), with z1, z2, w1 and in1 held by sources where a measurement needs it, then
fits the parameters and runs the model filter and the transistor filter side by side.
The parameters and the figures they are fitted from are listed in the following table
(flo = 100 kHz, fmid = 5 MHz, fhi = 20 MHz; codes 0 and 15 for the code laws, code 8
otherwise).

| Parameter | Meaning | Fitted from |
|---|---|---|
| c1, c2 | filter capacitors | the current from each bottom plate at fhi |
| cx | z1 - z2, floating | what reaches z2's hold as z1 moves, less OTA2's current through BUF1, at fhi |
| cf1 | in1 - z1, floating | what reaches in1's hold as z1 moves (w1 and z2 held), at fhi |
| cf2, rf2 | in1 - z2, floating, in series | 1 / Y = rf2 + 1 / (j w cf2), Y what reaches z2's hold as in1 moves, at fhi |
| gm8, agm | OTA Gm at code 8, exponent against the tail current | Gm at flo, codes 0 and 15 (OTA1's with cf1's current taken off) |
| xt, tfit | Gm against temperature at a fixed tail current | Gm at flo at the corner's temperature and 15 K from it |
| vl, vos | tanh scale and input offset | the least-squares tanh of Gm against Vd, +/-400 mV |
| td8, atd | excess-phase delay and its exponent | Gm's phase at fhi, codes 0 and 15 |
| go8, ago | node conductance and its exponent | the node's real part at flo, less cb's share |
| cz | node capacitance to ground beside C1 or C2 | the node's imaginary part at fhi, less the filter capacitor, cb's share and the floating branches |
| cb | node to its buffer's output | the conductance the node loses between flo and fhi as its buffer lags |
| cp | OTA1's input capacitance at in1 | in1's admittance at fhi, less the floating branches |
| a, rout | buffer gain and output resistance | the gain and the output impedance at flo |
| taub, sag, tsag | buffer pole, and the doublet by which its gain sags | the gain at flo, fmid and fhi (DRV's with its load off) |
| vz0, vw0 | operating point of z and w | the operating point at code 8 |
| rclamp | power-down clamp | z1's admittance at flo with pd high |
| iref0, rpin, idd | reference current, iref pin, supply current | the operating point at code 8 |

Each node's admittance is measured in place with the other capacitor node held, and the
floating branches are taken off it, so that cz is the node's capacitance to ground alone.
A floating capacitance cx or cf1 that reads between -0.5 % of C2 and zero is fitted as
zero, and one below that fails the fit. On the schematic z1 - z2 reads a little below
zero at fhi, because z1 reaches z2 through the buffers' shared tail line vbb rather than
through a capacitance. A buffer gain that sags by less than 0.02 % at fhi is fitted as
flat (sag = 0). BUF1's gain is flat, and DRV's sags from a few MHz on as vbb follows
DRV's common source.

**Agreement with the transistors** (model bench, `signoff run signoff/copal.toml` at
commit 527317f, five corners; f0 and Q of the fitted pole pairs at codes 0, 8 and 15,
the worst code given):

| Corner | f0 error, worst (code) | Q error, worst (code) | 200 mV step: overshoot, transistors / model | step size, transistors / model |
|---|---|---|---|---|
| tt | -0.42 % (15) | +0.46 % (15) | 1.73 / 1.70 % | 192.06 / 192.13 mV |
| ss_hot | -0.36 % (0) | +0.45 % (15) | 1.66 / 1.68 % | 191.83 / 191.90 mV |
| ff_cold | -0.59 % (15) | +0.48 % (15) | 1.76 / 1.65 % | 191.88 / 191.94 mV |
| ss_cold | -0.41 % (15) | +0.46 % (15) | 1.25 / 1.25 % | 191.91 / 192.09 mV |
| ff_hot | -0.45 % (15) | +0.54 % (15) | 2.23 / 2.19 % | 191.44 / 191.44 mV |

The overshoot is in % of the 200 mV stimulus.
Rows: model_f0 (at most 3 %) and model_step (at most 1 %: overshoot within 1 point of
the stimulus, step size within 1 %). The 200 mV step drives both OTAs past their linear
range, so both slew at their tail currents and the overshoot is well below the
small-signal 4.3 %; the model follows because its tanh saturates at the tail current.

Over temperature at code 7 (`make records`, the model fitted at tt): f0 within -0.54 ..
+2.01 % of the transistors' at -40, -10, 27, 55 and 85 C with the constant and with the
PTAT reference; Q within -0.54 .. +2.06 %, both largest at -40 C.

**Limits of the model.** It carries: Gm against code, reference current and
temperature; the third-order compression and saturation of each OTA (tanh); the node
capacitances and conductances; the floating branches between in1, z1 and z2; the excess
phase; the buffers' gain, pole, sag and output resistance; the operating point and
offsets; a smooth enable; the supply current (constant while enabled). It does not
carry: HD2 (the tanh law is odd; the
transistors' HD2 leads their THD, so take THD from the transistors' figures above:
the model's THD is 15.2 dB low at 200 mVpp), noise, the supply's effect on Gm,
temperature in anything but Gm, the 0.3 us clamp-release delay after the enable edge
(its en is immediate), the buffers' own slew limits, or mismatch. Its parameters hold
at the corner they were fitted at.
