# COPAL datasheet

## 1. Description

COPAL is a power-gated, tunable second-order gm-C lowpass filter, a hard macro for
SKY130 (sky130A, 1.8 V devices). It filters one baseband path (I or Q) of a wideband
zero-IF receiver, with its pole at 20 MHz and Q = 0.707 after trim.

The biquad is made of two voltage differencing buffered amplifiers (VDBAs) and two
grounded MIM capacitors. Each VDBA is a mirror-loaded OTA that feeds a capacitor node,
followed by a closed-loop unity-gain buffer. A cascode mirror from an outside reference
current biases both OTAs and both buffers. A 4-bit binary current DAC sets the OTAs'
common tail line, so it tunes both gm together. A power-down pin shuts off the bias and
parks every internal node at the input's level.

The OTA input pairs run in weak inversion, so gm is proportional to the tail current and
f0 is nearly linear in the code. Q is set by ratios: C2 against C1, drawn as units of one
capacitor, and the two OTA tails, drawn as 11 : 14 interleaved unit fingers on one DAC
line. Because power-down parks the nodes at their operating level, wake-up is a
small-signal settle. The macro is drawn as one cell of 407.15 x 89 um with its pins on
its edges, and its GDS and LEF are built from source (section 14).

Each figure in this datasheet names its source.

* Extracted: both drawn leaves, the core and the bias block, as Magic extracts them,
  inside the whole filter (signoff/copal.toml). This is what `make check` signs off.
  The few wires of the macro's top level between the leaves are extracted only in
  signoff/macro.toml, whose row runs on the whole macro's extraction.
* Schematic: the hand-written SPICE of cells/, with junction areas.
* Model: the Verilog-A model of model/, fitted from the same corner's block runs.

The records kept outside CI (doc/records.md, doc/headroom.md and doc/crossings.md, with
their pictures) were made with XCD at 102 fF and the bias block as a schematic. They
predate the larger XCD (section 7) and the drawn bias block, and are not yet made again.

## 2. Block diagram and transfer function

The diagram shows the macro's blocks and the nets between them.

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

With both feedback inputs on z2 the three inputs combine as follows.

    out = (gm1 gm2 in1 + s C1 gm2 in2 + s^2 C1 C2 in3) / (s^2 C1 C2 + s C1 gm2 + gm1 gm2)
    w0 = sqrt(gm1 gm2 / (C1 C2)),   Q = sqrt(gm1 C2 / (gm2 C1))

The lowpass is out/in1 with in2 and in3 on vss. DRV lies outside both integrator loops,
so its lag delays the response without moving the pole pair.

f0 and Q are those of the dominant pole pair of out/in1. tools/pole.tcl fits
K exp(-s tau) / (s^2/w0^2 + s/(Q w0) + 1) to the complex response from the sweep's first
point up to 1.5 times its -3 dB frequency, and f0 = w0 / 2 pi. The delay tau stands for
the poles and zeros far above the pair: DRV's lag, the in1 feedthrough through OTA1's
pair into z2 and the mirrors' poles. The feedthrough's lag is mostly taken back by a
feed-forward capacitor (XCD, about 180 fF) from in1 to z1. Because of the delay, the
phase's -90 degree crossing lies below f0 and is not used.

The blocks are listed in the following table, one file each in cells/.

| Cell | Contents |
|---|---|
| copal_ota | lvt NMOS pair in weak inversion, NMOS cascodes biased by an lvt NMOS diode on the common source, lvt PMOS mirror load in strong inversion, standard-Vt tail of unit fingers (W 4, L 2) on vbt |
| copal_buf | BUF1, a single-stage unity-gain buffer from z1 to w1 with local compensation |
| copal_drv | DRV, the same topology sized for the 1 pF load and compensated by it |
| copal_caps | C1 (4 units) and C2 (2 units) of cap_mim_m3_1, 0.5 pF a unit |
| copal_core | both OTAs, BUF1, DRV, the capacitors, XCD and the lvt power-down transmission gates, with w1, fb1, out and fb2 as separate ports |
| copal_bias | low-voltage cascode NMOS diode on iref, the DAC's tail line Iu (10 + code) through a 10 : 9 PMOS turnaround, the self-cascoded buffer line vbb, the pd buffers and the clamp-release delay |
| copal | the macro: copal_bias and copal_core, with fb1 tied to w1 and fb2 to out (cells/copal.v gives its ports for a chip's netlist) |

The regular unit lists of copal_bias (the diode, cascode and DAC units) are typed out by
cells/copal_bias_units.tcl between marker comments, and `make test` checks that they
match it. The rest of every cell is hand-written.

## 3. Pins

The macro's pins are listed in the following table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.7 to 1.9 V | supply |
| vss | supply | 0 V | ground |
| in1 | analog in | VCM = vdd/2, 200 mVpp at most | lowpass input, characterised from a 50 ohm source |
| in2, in3 | analog in | vss for the lowpass | bottom plates of C1 and C2, the biquad's other inputs |
| out | analog out | VCM, 200 mVpp | lowpass output for a 1 pF load, held at in1 in power-down |
| iref | bias in | 10 uA pushed in | reference current, to be turned off in power-down (the pin is pulled to vss) |
| code3..code0 | digital in | CMOS, vdd and vss | binary trim code, code 8 (1000) is mid code |
| pd | digital in | CMOS, vdd and vss | power-down when high |

COPAL has no clocked logic and no state. The code and pd pins are static CMOS inputs
that drive inverters, the DAC's transmission gates and the power-down pull-ups and
pull-downs. A code changed while the filter is enabled settles the tail line only after
tens of nanoseconds on the drawn bias block, and at the carry from code 7 to 8 the line
first moves the wrong way, so the code is best changed while the filter is in power-down.

## 4. Operating conditions

The macro is specified over the conditions of the following table.

| Condition | Range |
|---|---|
| supply vdd | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| reference current | 10 uA into iref (the characterisation fixture adds 10 Mohm from its own supply) |
| input | VCM = vdd/2, at most 200 mVpp, from 50 ohm |
| load | 1 pF at out |
| code | 0 to 15, picked by trim |

Five corners are simulated, as the following table gives them. The MIM capacitance
moves by 11.5 % with the transistors' extreme.

| Corner | Process | Supply | Temperature | MIM |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_hot | ss | 1.7 V | 85 C | high |
| ff_cold | ff | 1.9 V | -40 C | low |
| ss_cold | ss | 1.7 V | -40 C | high |
| ff_hot | ff | 1.9 V | 85 C | low |

## 5. Electrical characteristics

The following table gives every row of the sign-off, the specification's and the
project's own, with the least and greatest figure over the corners, samples and codes
that the row asks for. Margin is the distance of the worst figure to the nearest limit,
in the row's unit, and is negative for a miss.

<!-- table rows: generated by tools/doc_tables.py from the last make check -->
Figures from `make check` at commit b7fe16c (five corners, and 30 fixed-seed mismatch samples at tt).

| Row | What | Limit | Figures (least .. greatest) | Worst at | Margin | Source | Verdict |
|---|---|---|---|---|---|---|---|
| f0_trimmed | Pole frequency after trim, 20 MHz +/-5%, extracted core | 19 .. 21 MHz | 19.41 .. 20.38 | ff_cold | 0.4106 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| q | Q before trim (mid code), 0.707 +/-15%, extracted core | 0.601 .. 0.813 | 0.6743 .. 0.7085 | ss_hot | 0.07333 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| q_mismatch | Q before trim in the fixed-seed mismatch run, every sample (30 mismatch samples) | 0.601 .. 0.813 | 0.6713 .. 0.7108 | tt sample 26 | 0.07034 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| thd | THD at 2 MHz, 200 mVpp, on transistors | <= -40 dBc | -57.28 .. -51.68 | ss_hot | 11.68 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| noise | Output noise integrated 1 kHz to 20 MHz (.noise), uVrms | <= 400 uV | 63.97 .. 102.9 | ss_hot | 297.1 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| power | Supply power at typical, mid code, reference current excluded (at tt) | <= 1.6 mW | 0.9521 .. 0.9521 | tt | 0.6479 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| pd_current | Power-down supply current, taken from a transient | <= 1 uA | 0.01283 .. 0.05604 | ff_hot | 0.944 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| enable_settle | Enable edge to output within 2 mV of its final DC level | <= 1 us | 0.3178 .. 0.4369 | ss_cold | 0.5631 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| f0_top_slow | f0 at the top code (1111) at the slow corner (stretch; at ss_hot) | >= 35 MHz | 21.9 .. 21.9 | ss_hot | -13.1 | extracted core + extracted bias; `signoff run signoff/copal.toml` | stretch: missed |
| model_f0 | \|f0 of the Verilog-A model - f0 of the transistors\| / f0 of the transistors, same corner, both fitted pole pairs | <= 3 % | 0.3502 .. 0.4654 | ff_cold | 2.535 | model against extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| function_tt | Gain of a 2 MHz tone through the whole filter, typical corner (at tt) | -1 .. 1 dB | -0.4001 .. -0.4001 | tt | 0.5999 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| function | Gain of a 2 MHz tone through the whole filter | -1 .. 1 dB | -0.4621 .. -0.4001 | ss_cold | 0.5379 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| rejection_tt | A 200 MHz tone below the 2 MHz tone, typical corner (at tt) | >= 26 dB | 46.2 .. 46.2 | tt | 20.2 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| rejection | A 200 MHz tone below the 2 MHz tone | >= 26 dB | 43.74 .. 50.81 | ff_hot | 17.74 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| buffer_pm | Worst loop phase margin of the two unity-gain buffers | >= 60 deg | 66.31 .. 68.2 | ff_cold | 6.314 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| buf1_own_crossing | BUF1's last downward 0 dB crossing is found, far above f0 (not the biquad loop's crossing near f0) | >= 100 MHz | 395.5 .. 556.5 | ss_hot | 295.5 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| thd_codes | THD at 2 MHz, 200 mVpp, at the lowest and the highest code (at code [0, 15]) | <= -40 dBc | -60.33 .. -43.3 | ss_hot code=0 | 3.303 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| f0_trimmed_mismatch | Pole frequency after trim in the fixed-seed mismatch run, every sample (30 mismatch samples) | 19 .. 21 MHz | 19.49 .. 20.54 | tt sample 19 | 0.4637 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| model_step | The model's 200 mV in1 step against the transistors': overshoot within 1 point, final level within 1 % | <= 1 % | 0.03489 .. 0.09774 | ss_cold | 0.9023 | model against extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| model_f0_off | \|f0 of the Verilog-A model - f0 of the transistors\| / f0 of the transistors at codes 4 and 11, 40 K from the corner's temperature inside -40 to 85 C, worst point | <= 3 % | 0.06009 .. 0.4889 | tt | 2.511 | model against extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| psrr_1m | Supply rejection at 1 MHz, out against a ripple on vdd, mid code | >= 25 dB | 27.67 .. 28.22 | ff_hot | 2.671 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| bp_peak | Band-pass out/in2, peak gain, mid code | -1 .. 1 dB | -0.8585 .. -0.5776 | ss_hot | 0.1415 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| bp_peak_ratio | Band-pass peak frequency over the same run's lowpass f0, mid code | 0.95 .. 1.05 | 1.02 .. 1.028 | ff_cold | 0.02224 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| hp_pass | High-pass out/in3 at 100 MHz, mid code | -2 .. 1 dB | -2.093 .. -1.669 | ff_hot | -0.09317 | extracted core + extracted bias; `signoff run signoff/copal.toml` | fail |
| bs_notch | Band-stop (in1 and in3 from one source), notch minimum against the DC gain, mid code | <= -25 dB | -43.94 .. -27.81 | ff_cold | 2.813 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| bs_notch_ratio | Band-stop notch frequency over the same run's lowpass f0, mid code | 1 .. 1.1 | 1.068 .. 1.083 | ff_hot | 0.0167 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| wake_gain | Gain of a 2 MHz tone through the whole filter, read from 1 us after the enable edge that ends a power-down slot, mid code | -1 .. 1 dB | -0.3846 .. -0.3571 | ff_hot | 0.6154 | extracted core + extracted bias; `signoff run signoff/copal.toml` | pass |
| core_function | Gain of a 2 MHz tone through the whole filter, its core drawn and extracted | -1 .. 1 dB | -0.4635 .. -0.4 | ss_cold | 0.5365 | extracted core; `signoff run signoff/core.toml` | pass |
| bias_function | Gain of a 2 MHz tone through the whole filter, its bias block drawn and extracted | -1 .. 1 dB | -0.4455 .. -0.3966 | ss_cold | 0.5545 | extracted bias + core schematic; `signoff run signoff/bias.toml` | pass |
| macro_function | Gain of a 2 MHz tone through the whole macro, drawn and extracted | -1 .. 1 dB | -0.4621 .. -0.4001 | ss_cold | 0.5379 | extracted macro; `signoff run signoff/macro.toml` | pass |
<!-- end of table rows -->

f0_top_slow is the specification's stretch row, which is printed and gates nothing.
With ten fixed DAC units the range is (10 + 15) / 10 = 2.5. Reaching 35 MHz at ss_hot's
top code, while ff_cold still trims down to 20 MHz, would need about 3.2.

The drawn core alone (signoff/core.toml) has zero DRC errors in KLayout's and Magic's
decks, matches its schematic in Netgen's LVS, and runs the row core_function on its
C-only extraction.

## 6. Pole pair and trim

The pole pair at mid code, before trim, is given in the following table for each corner
(extracted, ac bench).

<!-- table pole: generated by tools/doc_tables.py from the last make check -->
Figures from `make check` at commit b7fe16c (five corners, and 30 fixed-seed mismatch samples at tt).

| Corner | f0 (MHz) | Q | Delay (ns) | -3 dB (MHz) | -90 degree crossing (MHz) | DC gain |
|---|---|---|---|---|---|---|
| tt | 20.86432 | 0.68919 | 0.6777 | 20.31339 | 19.64297 | 0.960044 |
| ss_hot | 16.00700 | 0.67433 | 0.6160 | 15.22569 | 15.31472 | 0.959200 |
| ff_cold | 28.60638 | 0.70849 | 0.7050 | 28.64292 | 26.37760 | 0.958809 |
| ss_cold | 21.87830 | 0.68054 | 0.5780 | 21.01805 | 20.70240 | 0.959980 |
| ff_hot | 20.38494 | 0.69836 | 0.8004 | 20.11809 | 19.04486 | 0.956719 |
<!-- end of table pole -->

Trim is per part. The trim bench sweeps out/in1 at all 16 codes, fits each sweep's pole
pair with tools/pole.tcl, and tools/trim.tcl picks the code whose f0 lies nearest to
20 MHz. The result at each corner and in the mismatch run is given in the following
table (extracted, trim bench).

<!-- table trim: generated by tools/doc_tables.py from the last make check -->
Figures from `make check` at commit b7fe16c (five corners, and 30 fixed-seed mismatch samples at tt).

| Where | Picked code | f0 after trim (MHz) | Q at the code | f0 at code 0 (MHz) | f0 at code 15 (MHz) |
|---|---|---|---|---|---|
| tt | 7 | 19.75450 | 0.68776 | 11.87860 | 28.57839 |
| ss_hot | 13 | 20.23104 | 0.67983 | 9.12625 | 21.90367 |
| ff_cold | 2 | 19.41057 | 0.69823 | 16.30066 | 39.13946 |
| ss_cold | 6 | 19.54775 | 0.67811 | 12.46647 | 29.91374 |
| ff_hot | 8 | 20.38494 | 0.69836 | 11.63094 | 27.89501 |
| tt, 30 mismatch samples | 6 .. 8 | 19.48821 .. 20.53629 | 0.66777 .. 0.71013 | 11.34187 .. 12.68422 | 27.77990 .. 30.04704 |
<!-- end of table trim -->

A production test needs the complex response at a few frequencies up to about 1.5 f0 at
each code. The phase's -90 degree crossing alone reads f0 low and would pick a code too
high.

The trim at the crossings of the specification's ranges is recorded in doc/crossings.md
(`make crossings`, extracted), and the trim over temperature and supply at typical
process in doc/records.md (`make records`, extracted).

The response at codes 0, 8 and 15 at tt is drawn below (extracted, `make curves`, the
trim bench's sweeps).

![out/in1 at codes 0, 8 and 15, tt](response_codes.png)

f0 against the code at the five corners, with the 19 to 21 MHz band, is drawn below
(extracted, `make curves`, the trim bench at each corner).

![f0 against code at the five corners](f0_corners.png)

## 7. Other responses

The three inputs give the biquad's other responses from the same macro. The band-pass
is out/in2 and the high-pass out/in3, each with the other inputs at VCM. The band-stop
is out with in1 and in3 driven from one source. With D the denominator of section 2,
they are given in the following table.

| Response | Input | Transfer function | Ideal figure |
|---|---|---|---|
| band-pass | in2 | s C1 gm2 / D | unity peak at f0 |
| high-pass | in3 | s^2 C1 C2 / D | unity well above f0 |
| band-stop | in1 = in3 | (gm1 gm2 + s^2 C1 C2) / D | a zero at f0 |

z1 and z2 carry capacitance of their own besides C1 and C2 (XCD and wiring on z1, about
190 fF of devices and wiring on z2), which the inputs on the capacitors' bottom plates do
not drive. The band-pass peak is therefore C1 against z1's whole capacitance times DRV's
gain, and the high-pass pass gain is C2 against z2's whole capacitance times DRV's gain.
The band-stop zero sits above w0 by the square root of z2's whole capacitance over C2,
about 7 %. Its depth is set by what is left of the in1 path's lag (OTA1's Gm and BUF1,
which the in3 path does not see) after XCD's lead, and XCD is sized to null that lag at
mid code.

The bench benches/modes.sp drives each input through 50 ohm at mid code, reads the
band-pass peak and the notch by their slope's zero crossing, and reads them against the
lowpass pole pair that tools/pole.tcl fits to the same run (`--ratio`). The following
table gives the figures at each corner (extracted core and bias). The high-pass row
hp_pass misses its -2 dB limit at ff_hot and stands in signoff/pending with its attempts
(doc/attempts/hp_pass.md). The all-pass needs in2 = -in1 and comes with the differential
version. in2 and in3 are the capacitors' metal3 bottom plates, about 28 and 14 fF to the
substrate, which a source on them also drives.

<!-- table modes: generated by tools/doc_tables.py from the last make check -->
Figures from `make check` at commit b7fe16c (five corners, and 30 fixed-seed mismatch samples at tt).

| Corner | Lowpass f0 (MHz) | Lowpass Q | Band-pass peak (dB) | Peak over f0 | High-pass at 100 MHz (dB) | Notch (dB) | Notch over f0 |
|---|---|---|---|---|---|---|---|
| tt | 20.80597 | 0.68277 | -0.7252673 | 1.02358 | -1.81983 | -33.8835 | 1.07428 |
| ss_hot | 15.96031 | 0.66934 | -0.8585203 | 1.02025 | -1.814379 | -43.9419 | 1.06751 |
| ff_cold | 28.52300 | 0.69998 | -0.5775507 | 1.02776 | -1.849093 | -27.8133 | 1.08260 |
| ss_cold | 21.79546 | 0.67352 | -0.7822885 | 1.02190 | -1.668884 | -38.3982 | 1.07023 |
| ff_hot | 20.33361 | 0.69275 | -0.7487367 | 1.02555 | -2.093174 | -30.536 | 1.08330 |
<!-- end of table modes -->

## 8. Supply rejection

The psrr bench puts a 1 V AC source in series with the macro's vdd pin at mid code,
with in1 held at VCM, and reads out against it. The project row psrr_1m holds at least
25 dB at 1 MHz, so a millivolt of ripple stays well under the output noise. The
following table gives the figures at each corner (extracted core and bias).

<!-- table psrr: generated by tools/doc_tables.py from the last make check -->
Figures from `make check` at commit b7fe16c (five corners, and 30 fixed-seed mismatch samples at tt).

| Corner | 100 kHz (dB) | 1 MHz (dB) | 10 MHz (dB) |
|---|---|---|---|
| tt | 28.2516 | 28.2206 | 25.4361 |
| ss_hot | 28.0472 | 27.9868 | 24.0523 |
| ff_cold | 28.017 | 28.0032 | 26.3864 |
| ss_cold | 28.1034 | 28.0662 | 25.2496 |
| ff_hot | 27.6935 | 27.6712 | 24.9053 |
<!-- end of table psrr -->

DRV sets the rejection. It sits outside both integrator loops, and its mirror-loaded
pair passes part of a supply ripple straight to out. OTA1's mirror adds the next share,
because its ripple enters the loop at z1 as an input error. A scratch deck with one
supply per block (schematic, tt, mid code, the ripple on one block at a time, not kept
in the repository) gave the shares at 1 MHz in the following table.

| Block with the ripple | out against the ripple at 1 MHz |
|---|---|
| DRV | -30.3 dB |
| OTA1 | -41.9 dB |
| BUF1 | -52.0 dB |
| OTA2 | -65.3 dB |
| copal_bias | -67.7 dB |
| clamps | -91.1 dB |

## 9. Temperature

With a constant reference current, f0 at a fixed code falls as the temperature rises,
because a weak-inversion pair's gm goes as 1/T. A part trimmed once therefore holds
19 to 21 MHz only over a band of temperature around its trim point, and must be trimmed
again when its temperature has moved. A reference current proportional to absolute
temperature (PTAT) reduces the drift, but a part trimmed at 27 C and 1.8 V still falls
below 19 MHz at -40 C (18.74 MHz at tt's code 7: ac_ptat of records/records.toml at
r_m40c_1v8, extracted), so it must be trimmed again there as well. doc/records.md
(`make records`) records both references on the earlier design of section 1, where the
PTAT case met -40 C only on the limit, and f0 against temperature is drawn below.

![f0 against temperature at the code trimmed at tt](records_f0_temp.png)

## 10. Linearity and noise

THD, HD2 and HD3 at 2 MHz against the amplitude at in1, at mid code and tt, are drawn
below for the transistors and the model (`make records`). The transistors' THD is their
HD2. The model's tanh law is odd and makes HD3 alone, so THD must be taken from the
transistors.

![THD against amplitude](records_thd_amp.png)

The output noise density at mid code and tt is drawn below (extracted, `make curves`,
noise bench). Its integral from 1 kHz to 20 MHz is the row noise.

![output noise density](noise.png)

## 11. Power-down and wake-up

In power-down the bias lines are pulled to the rails and the clamps tie z1, z2, w1 and
out to in1. At the enable edge the bias comes up first. The clamp-release signal rel
rises only after the tail line has settled, so the clamps open onto nodes that already
sit at their level. out settles within 2 mV of the enabled filter's DC level, taken from
an operating point, within the row enable_settle. A 2 MHz tone carried through a
power-down slot and read from 1 us after the enable edge passes with the same gain as
from an operating point (wake bench, row wake_gain). The supply current in power-down
is the row pd_current.

While the clamps are still closed, about 0.11 us after the edge, DRV's input pair turns
on as the buffer tail line comes up. The charge of its channels is drawn from z2 and out
through the clamps, so out leaves in1's level for about 10 ns, by 56 to 87 mV over the
corners (enable bench, wake_dip_mv, extracted). A next stage that samples out in the
first 0.2 us after the enable edge sees this step.

The drawing below shows a receive slot at mid code and tt: 1 us enabled, 2 us in
power-down, then the enable edge (extracted, `make curves`, enable bench).

![power-down slot and wake-up](enable.png)

The tail currents of the four signal blocks at every corner are recorded in
doc/headroom.md (`make headroom`, schematic), with the least Vds - Vdsat of every
signal-path device at the trough and the crest of the swing.

## 12. Make targets and files

The targets below the two main ones are listed in the following table.

| Target | What it does |
|---|---|
| `make` | the drawn core, bias block and macro, then ac, trim and func at tt on their extraction, and the response, trim and layout pictures in build/pictures/ (the tree stays clean) |
| `make check` | CI: the layout, the model, the test suites, the centroid check, `signoff run` on each configuration, the tables' check against the run, and the pending list |
| `make bench B=NAME C=CORNER` | one bench at one corner through `signoff sim` |
| `make layout` | the drawn core, bias block and macro into build/layout/ (copal_core.gds, copal_bias.gds, copal.gds and the macro's LEF copal.lef, never committed) |
| `make pictures` | the committed pictures doc/response.png, doc/trim.png and doc/layout.png, drawn again from the last `make` |
| `make layout-png` | the picture of the whole macro from its GDS, into build/pictures/ |
| `make model` | the Verilog-A model through OpenVAF into build/model/ |
| `make model-params` | the model bench at the five corners, each fit written to model/params/CORNER.spice |
| `make test` | the Tcl test suites alone |
| `make centroid` | the centroid check of the matched groups on Magic's flat extraction of copal_core and copal_bias (after `make layout`) |
| `make doc-tables` | the tables of the README and this datasheet from the last `make check` |
| `make curves` | the curves of sections 6, 10 and 11 |
| `make headroom` | doc/headroom.md, Vds - Vdsat of the signal path at the corners and crossings (schematic) |
| `make crossings` | doc/crossings.md, every bench at the crossings of the specification's ranges (extracted) |
| `make records` | doc/records.md, THD against amplitude, f0 against temperature and the trim over temperature and supply (extracted, and the model) |

The repository's folders are listed in the following table.

| Folder | What it holds |
|---|---|
| cells/ | the circuits, one block a file |
| layout/ | the drawn blocks, one a file, the core, the bias block and the macro |
| benches/ | the ngspice benches and the command benches (trim, model) |
| model/ | the Verilog-A model, its macro netlist, its fitted parameters and an example deck |
| tools/ | the measurements (pole fit, trim pick, model fit), the record flows, the plots and the table generator |
| tests/ | the Tcl test suites, their cases and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| records/ | the records kept outside CI |
| doc/ | the datasheet, the design review, the failures, the records and the plots |

## 13. The model

### 13.1 Use

model/copal_vdba.va (one VDBA) and model/copal_bias.va (the code law, the reference pin
and the enable) are wired as the macro in model/copal.spice. Its subcircuit copal_model
has the transistor macro's ports.

    X1 vdd vss in1 in2 in3 out iref code3 code2 code1 code0 pd copal_model

The two Verilog-A modules have the ports of the following table. Inside copal_model,
VDBA1 takes in1 and z2 into z1 and buffers z1 to w1, and VDBA2 takes w1 and z2 into z2
and buffers z2 to out.

| Module | Port | Function |
|---|---|---|
| copal_vdba | p, n | OTA inputs |
| copal_vdba | z | OTA output, the capacitor node |
| copal_vdba | w | buffer output |
| copal_vdba | h | level held in power-down (in1 in the macro) |
| copal_vdba | ib | tail line from the bias model, V(ib) = r |
| copal_vdba | en | enable from the bias model, 0 to 1 V |
| copal_vdba | vss | reference |
| copal_bias | vdd, vss | supply, carrying the fitted supply current while enabled |
| copal_bias | iref | reference pin, a sink of rpin to vss |
| copal_bias | code3..code0 | trim code, threshold vdd/2 |
| copal_bias | pd | power-down, high for off |
| copal_bias | ib, en | tail line and enable out |

`make model` compiles both files with OpenVAF into build/model/. ngspice loads them
before it parses the deck, by `pre_osdi FILE` in a control section or `osdi FILE` in a
.spiceinit. `make model-params` writes the parameters fitted at each corner to
model/params/CORNER.spice, which must be included before model/copal.spice.
model/example.sp is a whole deck that runs the model at tt in the characterisation's
fixture and writes out/in1 at mid code, whose pole pair tools/pole.tcl then fits.

### 13.2 Equations

In model/copal_vdba.va, r is the tail line against its value at code 8 with the fit's
reference current.

    r        = (I(iref) / iref0) (10 + code) / 18                   (copal_bias.va)
    gm       = gm8 r^agm (T / tfit)^-xt
    i_ota    = gm vl tanh((V(p) - V(n) - vos) / vl) en
    i_z + td di_z/dt + (td^2 / 3) d2i_z/dt2 = i_ota,  td = td8 r^atd
    I(z)     = -i_z + go8 r^ago (V(z) - vz0) + cz dV(z)/dt + cb d(V(z) - V(w))/dt
    V(zd) + tsag dV(zd)/dt = V(z) + tsag (1 - sag) dV(z)/dt
    V(zf) + taub dV(zf)/dt = V(zd),   I(w) = en (V(w) - vw0 - a (V(zf) - vz0)) / rout
    en       = (1 + tanh((vdd/2 - V(pd)) / vsw)) / 2                (copal_bias.va)

The tanh's series gives the third-order compression gm vd^3 / (3 vl^2). The excess phase
is a second-order Bessel delay. In power-down z and w are tied to in1 through rclamp
(1 - en). model/copal.spice adds the filter capacitors and three floating branches: cx
from z1 to z2, cf1 from in1 to z1 (XCD and wiring), and cf2 in series with rf2 from in1
to z2, which stands for OTA1's pair carrying in1 through its common source.

### 13.3 Fit

At each corner the model bench simulates the blocks in place in the signed-off netlist
(the extracted core and bias), with z1, z2, w1 and in1 held by sources where a
measurement needs it. tools/model_fit.tcl then fits the parameters, and the bench runs
the model filter and the transistor filter side by side. The parameters and the figures
they are fitted from are listed in the following table (flo = 100 kHz, fmid = 5 MHz,
fhi = 20 MHz, codes 0 and 15 for the code laws and code 8 otherwise).

| Parameter | Meaning | Fitted from |
|---|---|---|
| c1, c2 | filter capacitors | the current from each bottom plate at fhi |
| cx | z1 to z2, floating | what reaches z2's hold as z1 moves, less OTA2's current through BUF1, at fhi |
| cf1 | in1 to z1, floating | what reaches in1's hold as z1 moves, with w1 and z2 held, at fhi |
| cf2, rf2 | in1 to z2, floating, in series | 1 / Y = rf2 + 1 / (j w cf2), with Y what reaches z2's hold as in1 moves, at fhi |
| gm8, agm | OTA Gm at code 8 and its exponent against the tail current | Gm at flo, codes 0 and 15 |
| xt, tfit | Gm against temperature at a fixed tail current | Gm at flo at the corner's temperature and 15 K from it |
| vl, vos | tanh scale and input offset | the least-squares tanh of Gm against Vd over 400 mV either side |
| td8, atd | excess-phase delay and its exponent | Gm's phase at fhi, codes 0 and 15 |
| go8, ago | node conductance and its exponent | the node's real part at flo, less cb's share |
| cz | node capacitance to ground beside C1 or C2 | the node's imaginary part at fhi, less the filter capacitor, cb's share and the floating branches |
| cb | node to its buffer's output | the conductance the node loses between flo and fhi as its buffer lags |
| cp | OTA1's input capacitance at in1 | in1's admittance at fhi, less the floating branches |
| a, rout | buffer gain and output resistance | the gain and the output impedance at flo |
| taub, sag, tsag | buffer pole and the doublet by which its gain sags | the gain at flo, fmid and fhi |
| vz0, vw0 | operating point of z and w | the operating point at code 8 |
| rclamp | power-down clamp | z1's admittance at flo with pd high |
| iref0, rpin, idd | reference current, iref pin and supply current | the operating point at code 8 |

Each node's admittance is measured with the other capacitor node held, and the floating
branches are taken off it, so cz is the node's capacitance to ground alone. A floating
capacitance that reads between -0.5 % of C2 and zero is fitted as zero, and one below
that fails the fit. A buffer gain that sags by less than 0.02 % at fhi is fitted as flat.

### 13.4 Agreement with the transistors

The model's pole pair against the transistors' at codes 0, 8 and 15, a 200 mV step on in1
at mid code, and the worst f0 error off the fit point are given in the following table
for each corner (model bench). The overshoot is in percent of the 200 mV stimulus.

<!-- table model: generated by tools/doc_tables.py from the last make check -->
Figures from `make check` at commit b7fe16c (five corners, and 30 fixed-seed mismatch samples at tt).

| Corner | Worst f0 error (%) | At code | Worst Q error (%) | At code | Step overshoot, transistors / model (%) | Step size, transistors / model (mV) | Worst f0 error off the fit point (%) |
|---|---|---|---|---|---|---|---|
| tt | -0.3502 | 15 | 0.4624 | 15 | 1.432 / 1.401 | 192.06 / 192.13 | -0.4889 (code 11, 67 C) |
| ss_hot | -0.3525 | 0 | 0.4544 | 15 | 1.365 / 1.378 | 191.83 / 191.9 | 0.1843 (code 4, 45 C) |
| ff_cold | -0.4654 | 15 | 0.4844 | 15 | 1.463 / 1.367 | 191.87 / 191.93 | -0.4617 (code 11, 0 C) |
| ss_cold | -0.375 | 15 | 0.4728 | 15 | 1.026 / 1.022 | 191.91 / 192.1 | -0.3605 (code 11, 0 C) |
| ff_hot | -0.4066 | 0 | 0.5449 | 15 | 1.866 / 1.813 | 191.43 / 191.44 | 0.06009 (code 4, 45 C) |
<!-- end of table model -->

The rows model_f0 (at most 3 %) and model_step (at most 1 %) hold these figures. The
200 mV step drives both OTAs past their linear range, so both slew at their tail
currents. The model follows because its tanh saturates at the tail current.

The model filter runs at the temperature and the reference current of its fit, and
codes 0 and 15 are fit points, so a fault in the temperature law would not show there.
The bench therefore also runs both filters at codes 4 and 11, 40 K from the corner's
temperature (67 C at tt, 45 C at the hot corners and 0 C at the cold ones). The worst
f0 error over those points is the last column, held by the row model_f0_off (at most
3 %).

The model's agreement over temperature, with its parameters fitted at tt, is recorded in
doc/records.md (`make records`).

### 13.5 Limits of the model

The model carries Gm against code, reference current and temperature, the compression
and saturation of each OTA, the node capacitances and conductances, the floating
branches between in1, z1 and z2, the excess phase, the buffers' gain, pole, sag and
output resistance, the operating point and offsets, a smooth enable and the supply
current. It does not carry HD2, noise, the supply's effect on Gm, temperature in anything
but Gm, the clamp-release delay after the enable edge, the buffers' slew limits or
mismatch. Its parameters are fitted at one corner. 40 K from that corner's temperature,
at codes 4 and 11, its f0 stays within 0.5 % of the transistors' at every corner (row
model_f0_off), and with a tt fit it reads 2.0 % high at -40 C (doc/records.md).

## 14. Layout

The macro copal places the drawn bias block and the drawn core side by side, with a
13 um channel between them for the bias lines and the supply straps. It measures
407.15 x 89 um (36,236 um2), including a 3 um band above the core for the feedback ties
and the out pin. Its GDS and its LEF abstract (pins and obstructions, written by Magic's
`lef write`) are built from source by `make layout` into build/layout/ and are never
committed.

![the drawn macro](layout.png)

The views of the macro are listed in the following table.

| View | Where | Made by |
|---|---|---|
| SPICE | cells/copal.spice and the leaves' netlists in cells/ | hand-written |
| GDS | build/layout/copal.gds (and each leaf's GDS beside it) | `make layout`, from layout/*.tcl |
| LEF | build/layout/copal.lef | `make layout`, Magic's `lef write` on the macro |
| Verilog-A model | model/ | hand-written, compiled by `make model` |
| Verilog ports | cells/copal.v | hand-written, ports only |

The macro's pins lie on its edges, one labelled shape each, as the following table gives
them (um from the macro's lower-left corner).

| Pin | Edge | Layer | Shape (x1, y1, x2, y2) |
|---|---|---|---|
| vdd | top | metal4 | 116, 88, 120, 89 |
| vss | bottom | metal4 | 111, 0, 115, 1 |
| in1 | bottom | metal3 | 121.3, 0, 121.7, 1 |
| in2 | right | metal2 | 406.15, 42.9, 407.15, 43.4 |
| in3 | right | metal2 | 406.15, 44.3, 407.15, 44.6 |
| out | top | metal3 | 298.05, 88, 299.25, 89 |
| iref | left | metal2 | 0, 19.8, 1, 20.2 |
| code3, code2, code1, code0 | left | metal2 | 0.4 um wide at y 11, 9, 7 and 5 |
| pd | left | metal2 | 0, 2.8, 1, 3.2 |

vbt, pdb, vbb and rel cross the channel as straight metal2 at their ports' height, each
alone at its height, with a vss wire between vbb and rel. vdd and vss are 4 um metal4
straps in the channel, joined to both leaves' metal1 rails by via stacks, so nothing of
the macro's own runs over the capacitor array or over z1 and z2. in1 drops in metal3 to
the bottom edge and crosses vbt once, at a right angle. Inside the core, vbb and rel run
on neighbouring metal2 tracks 1.6 um apart for about 100 um. The extraction couples them
by 2.7 fF, so rel's one rise at wake-up moves vbb by about 1 mV against its several pF
of tail gates. signoff's extraction gives 1758.9 fF of wiring in the macro, of which the
top-level wires and the coupling between the leaves add about 6 fF to the leaves' own
(`signoff run signoff/macro.toml`).

Each block is a Magic Tcl script in layout/ over the kit's device generators, placed and
wired by explicit rectangles and vias. The matching drawn in each is listed in the
following table.

| Script | Block | Matching |
|---|---|---|
| copal_ota.tcl | both OTAs in one cell | each pair ABBA common-centroid with end dummies in its own guard ring, the 11 and 14 tail units and both cascode-bias units interleaved on vbt in two rows with end dummies |
| copal_buf.tcl | BUF1, DRV and the clamps | pairs ABBA common-centroid with end dummies and guard rings |
| copal_caps.tcl | C1 and C2 | a 3 x 2 common-centroid array (C1 C2 C1 over C1 C2 C1) in a ring of 14 dummy units |
| copal_core.tcl | the core | the four blocks and XCD placed, z1 and z2 each on one riser and its own track |
| copal_bias.tcl | the bias block | the 48 iref units in one array of four rows with end dummies, each cascode beside its unit; both PMOS mirrors interdigitated in one n-well; the digital strips in their own guard rings |
| copal.tcl | the macro | both leaves placed, the channel's lines, straps and pins |

The bias block measures 110 x 86 um. Its NMOS units (W 1.5, L 3, all on iref) form one
array of four rows of twelve between end dummies, and each unit lies next to its own
cascode (W 1.5, L 0.6). Rows 1 and 3 are turned by 180 degrees, so that each pair of
units placed point-symmetrically has one of either orientation. The arrangement is
given in the following table, with D the 19 diode units, F the 10 fixed DAC units, B0 to
B3 the bits' 1, 2, 4 and 8 units and S the buffer line's 4 sink units.

| Row (bottom up) | Columns 1 to 12 |
|---|---|
| 0 | D F D S B3 D F D B3 S F D |
| 1 | D F B3 D B2 B0 B1 D B2 B3 F D |
| 2 | D F B3 B2 D B1 D B2 D B3 F D |
| 3 | D F S B3 D F D B3 S D F D |

F, B1, B2, B3 and S share the array's centre exactly. The 19 diode units miss it by
0.105 um across and 0.168 um up, and bit 0's single unit sits beside it, 2.0 um across
and 3.2 um down (gate positions in Magic's extraction). The PMOS turnaround row interleaves its 10 copy and 9 diode units on one
centre, and the buffer line's row holds its 13 copies, 3 diodes and 3 vcn charge units
with the odd groups beside the centre. The vbt diode sits beside the vbt port, the vbb
diode and its self-cascode apart from the array, and the pd buffers, code switches and
clamp-release delay in three strips, each with its own guard rings.

The matching is checked on the drawn layout by `make centroid`, which `make check`
runs. It extracts each leaf with Magic, sorts the devices into their groups by model,
size and terminal nets, and requires the centroid of every matched group to lie within
one placement pitch of its partner's on both axes. The groups are each pair's halves,
the 11 : 14 tails, C1 against C2, the DAC groups against the diode units and the PMOS
mirrors' copies against their diodes. On the built layout the core's pairs, tails and
capacitors share their partners' centres within 0.135 um, the DAC groups lie within
0.2 um of the diode units except bit 0's single unit (2.1 um across, 3.4 um down, against
a pitch of 4.0 x 6.7 um), and the PMOS mirrors' groups lie within 0.83 um of their
diodes. The macro is not checked apart, because it places the two leaves unchanged.

The core's floorplan is drawn below (um, x to the right and y up). Every block's
lower-left corner sits at y = 2.

```
   y 86 +-------------------------------------------------------+---------------+
        |  ports w1 fb1 fb2 out leave upward (metal3)     [XCD] |               |
   y 55 |  rel, vbb, pdb, in1, w1, z1, z2 tracks (metal2)       |   copal_caps  |
   y 43 |  ---------------- vdd rail (metal1) ----------------- |  z1, z2 pins  |
   y 40 |                                                       |  on its left  |
        |  [copal_otas] | [copal_buf] | [copal_drv] | [clamps]  |  b1, b2 on    |
   y  2 |  vertical metal3 in the 10 um gaps between them       |  its right    |
   y  0 +--------------- vss rail (metal1 + metal2) ------------+---------------+
        x 0            57.3          93.7         150.7   173.9  179.15       284.15
```

Tracks run in metal2 and verticals in metal3, never over a block or the capacitors.
z1 and z2, the two high-impedance nodes, each take one metal3 riser from the OTA's pin
to their own track, which runs straight into the capacitor's pin. The core's pins are
listed in the following table.

| Pin | Edge | Layer | Net |
|---|---|---|---|
| vdd, vss | left | metal1 | supply |
| in1 | left | metal2 | input and clamp level |
| vbt, vbb | left | metal2 | OTA and buffer tail lines from copal_bias |
| pdb, rel | left | metal2 | power-down and clamp release from copal_bias |
| in2, in3 | right | metal2 | bottom plates of C1 and C2 |
| w1, fb1 | top | metal3 | BUF1's output and feedback input, tied in copal |
| out, fb2 | top | metal3 | DRV's output and feedback input, tied in copal |
