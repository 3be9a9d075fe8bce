# COPAL design failures

## 1. Scope

This note keeps each failure met while the circuits, benches, layout and model were
built, with its cause and its fix. Figures come from the schematic (SKY130 transistors
with estimated wire loads) at tt unless a corner or the extracted core is named, and
each names the run that showed it. An entry that a later one supersedes says so.

## 2. The circuit

### 2.1 Q of 0.946 with equal OTA tails

The ac bench at tt, mid code, gave q = 0.946 with 8 : 8 tail fingers (equal gm),
against 0.601 to 0.813. The parasitics on z1 and z2 (pair and buffer gates, clamp
junctions, wires) and BUF1's lag inside the loop raise the measured Q above
sqrt(gm1 C2 / (gm2 C1)) = 0.707. The ratio of the tails, unit fingers on the one vbt
line, now centres Q, which goes as the square root of that ratio. 8 : 17 gave q = 0.709
(ac, tt). The capacitor CT of entry 2.2 raised it to 0.718, and 8 : 18 then gave 0.706
at tt and 0.680 to 0.720 over the 30 fixed-seed mismatch samples.

### 2.2 A feedthrough floor of -27 dB from 120 to 250 MHz (superseded by entry 2.9)

In the ac bench at tt, |out/in1| flattened at about -27 dB from 120 to 250 MHz with
excess phase, and func gave rej_db = 27.2 against 26. OTA1's common source was a floating
node, so in1 crossed M1's Cgs onto it and M2's Cgs onto z2, a capacitive divider of about
(Cgs / 2) / C2 past both integrators. CT, 1 pF of MIM (two capacitor units) from that node
to vss, grounded it above f0 and left the pair's Gm unchanged. With an ideal capacitor in
the ac deck at tt, 0.5 pF gave -35.7 dB at 200 MHz, 1 pF -39.3 dB and 2 pF -39.2 dB. The
same capacitor on OTA2 made Q 0.735 and did not help, because OTA2's feedthrough is off
the signal path. With CT the func run at tt gave rej_db = 38.8 and pass_db = -0.35.

### 2.3 THD at ss_cold missed by 0.3 dB

The signoff run gave THD of -39.71 dBc at ss_cold against at most -40 dBc, mostly HD2
(design review R1). The buffers' standard-Vt PMOS mirror diodes (L 0.3, |Vsg| about 1.3 V
at 1.7 V and -40 C) put the pair's drain near 0.37 V, so BUF1's XM1 left saturation at the
0.95 V crest, and the W 4 tails sat at their Vdsat at the 0.75 V trough. The mirrors went
to L 0.2 (|Vsg| about 1.1 V there), the buffer tails to W 8 a unit and the OTA tails to
W 4 a unit (entries 2.4 to 2.6). THD at ss_cold, mid code, became -53.2 dBc (signoff sim,
schematic), and `make headroom` now records Vds - Vdsat of every signal-path device at
the trough and the crest.

### 2.4 lvt buffer mirrors leaked 3.8 uA in power-down at ff_hot

With lvt PMOS mirrors (L 0.35) in BUF1 and DRV, the pd bench at ff_hot read i_ua = 3.77
against at most 1 (signoff sim, schematic). A probe deck read 2.96 uA through DRV's XM4
and 0.77 uA through BUF1's. In power-down the mirror gate is pulled to vdd, so XM4 is off
with Vgs = 0 and about 0.95 V across it into the clamped output, where an lvt PMOS at
L 0.35 leaks about 185 nA/um. A standard-Vt header in series (W 48 and 16, L 0.15) gave
0.88 uA, the short header leaking itself. A device probe at ff_hot with 0.95 V across a
W 16 device gave 88 nA (standard Vt, L 0.15), 0.002 nA (standard Vt, L 0.3), 2971 nA
(lvt, L 0.35), 421 nA (lvt, L 0.5) and 117 nA (lvt, L 0.7). The mirrors became
standard-Vt at L 0.2 (entry 2.5).

### 2.5 A mirror at L 0.15 cost 0.3 dB of DC gain

With DRV's mirror at L 0.15 the ac bench at tt read dc_gain_db = -0.64 and pass_db =
-0.71, 0.29 dB from the function row's edge. The DC gain of out/in1 is DRV's closed-loop
gain A / (1 + A), and a short mirror's gds took A from about 27 to 13. L 0.2 was kept.
Whole-filter runs over DRV's mirror length (L 0.15, 0.2, 0.25 and 0.3, schematic) gave a
DC gain of -0.64, -0.37, -0.34 and -0.34 dB at tt, THD at ss_cold of -53.0, -51.8, -49.9
and -44.5 dBc, and a crest margin of the pair there of 139, 85 and 35 mV from L 0.2 on.
pd at ff_hot read 0.15, 0.07, 0.07 and 0.07 uA. BUF1 takes the same length.

### 2.6 The OTA tails 7 mV from triode at the ss_cold trough

With W 2, L 2 tail units the headroom record at ss_cold put OTA2's tail 7.2 mV above
Vdsat at in1 = 0.75 V, because the short pair's Vgs is higher than the first cut's. The
tail unit went to W 4, L 2, with the vbt diode, XB1 and the rel gate device following,
which gave 30 mV (`make headroom`). The current a unit carries did not move (17.65 uA for
OTA1's 9 units at tt).

### 2.7 The buffers carried 92 and 316 uA instead of 100 and 340

The headroom record at tt read 92.6 uA in BUF1 and 316 uA in DRV (design review R3). The
vbb diode sat at Vds = Vgs, about 0.7 V, while the tails sat near 0.25 V, and at L 1 a
unit's current depends on its Vds. A self-cascode on the diode, an lvt device on top with
its gate on vbb, puts the unit's drain near the tails' Vds. A narrow top device (W 6)
moved it the wrong way (0.09 V, tails at 111 and 380 uA), while W 40, L 0.5 gives 0.17 V
and 99.9 and 340.4 uA at tt (98.1 and 333.8 uA at ss_cold).

### 2.8 The power-down clamps did not conduct at ss_cold

Entering power-down from operation at 1.7 V and -40 C, z1 stayed 8.6 mV off in1 after a
2 us slot (design review R2). The pd and enable benches had started in power-down and
could not see it. The standard-Vt halves had Vgs of 0.85 V against a Vth of about 1.0 V.
The clamps now have lvt halves (NMOS W 1, L 0.15 and PMOS W 2, L 0.35), and both benches
start from operation through a 2 us slot and print the clamp error, which is at most
0.04 mV at every corner (pd, schematic).

### 2.9 CT made HD2 at low codes

The thd bench at tt, code 0, gave -35.9 dBc (design review R6). OTA1's inputs in1 and z2
both carry the signal, so its common source follows a common mode of about 100 mV, and
CT (1 pF) drew about 1.3 uA at 2 MHz out of a tail of 9 to 16 uA. Other places for CT's
plate were tried at tt (thd at codes 0 and 8, rej_db). On out it left 24.7 dB of
rejection, because the pair acting as a follower from in1 pushed gm vin into out. On w1
it gave -54.6 and -59.4 dBc with 32.2 dB, loading BUF1. On z1 it gave 58.6 dB but Q 0.51,
a path into the integrator. On DRV's tail node it gave -47.8 and -54.3 dBc with 33.5 dB
(32.7 dB with 2 pF). No capacitor was kept. Because the feedthrough is the pair's Cgs, the
pair was drawn at L 0.15 (W 30, 6 fingers) instead of L 0.42 (W 80), a seventh of the gate
area. THD became -49.7 and -55.3 dBc with rej_db = 41.3 at tt and nothing on the common
source. The smaller parasitics lowered Q, and the tails went from 8 : 18 to 9 : 14 (entry
2.10).

### 2.10 Q and f0 centred again after the repairs

Once the pair shrank, 8 : 18 gave Q 0.622, 8 : 14 gave 0.683 and 8 : 13 gave 0.696. The
buffer changes then gave 0.679, 10 : 15 gave 0.727 at tt (0.750 at ff_cold), and 10 : 16
gave 0.709 but trimmed ff_cold to code 0. 9 : 14 gave Q 0.711 at tt (0.693 at ss_hot to
0.733 at ff_cold) and trimmed codes 2 (ff_cold) to 12 (ss_hot) (ac and trim, schematic).

### 2.11 A three-finger tail stopped ngspice with "Pclm negative"

An OTA tail drawn as nt = 3 fingers stopped ngspice in the OTA's block deck. The SKY130
NMOS models are binned by total width, so some W and L fall on bin edges whose fitted
parameters are invalid. The same binning makes an nf > 1 device carry a different current
a finger than an nf = 1 unit (W 4, L 2 with nf = 4 carried 0.6 times a unit a finger).
Tails therefore have at least 8 fingers, and the bias block's ratioed mirrors are
separate nf = 1 instances of one geometry. XB1, the OTA's single-unit cascode-bias
device, still carries 12 % less than a tail finger for the same reason, which only shifts
the cascode bias.

### 2.12 The bias block had no wire-load estimates

The README and signoff/copal.toml said copal_bias was a schematic with estimated wire
loads, but it held none. The core's estimates on vbt and vbb had stood for those routes,
and they went when the core was drawn. copal_bias now carries estimates on its four output
lines (vbt, vbb, pdb and rel, 20 fF each for about 200 um to the core's ports) until it
is drawn.

### 2.13 The cascode follower did not track the cascodes

The headroom record at ff_hot, code 0, put OTA2's pair at -4.4 mV at the crest, while the
same pair's Vds reached 0.32 V at ss_cold, code 15 (`make headroom` and a probe deck,
schematic). The pair's Vds was Vsg(XF) - Vgs(cascode), with XF an lvt PMOS whose |Vth|
runs from 0.22 V (ff_hot) to 0.65 V (ss_cold) against 0.55 to 0.69 V for the lvt NMOS
cascodes, and XF's Vsg, fed by one tail unit, also fell faster with the code than the
cascodes' Vgs. An lvt NMOS diode XN (W 0.42, L 3) from the cascode gate vc to the common
source, fed by XB3, replaced it. Its Vgs follows the cascodes' over process, temperature
and code, so the pairs keep at least 94 mV and the cascodes 104 mV at every corner,
crossing and code (`make headroom`). XN returns its unit into the common source, so each
pair carries nt - 1 units. At W 1, XB3 came within 45 mV of triode at the ss_hot crest at
code 15, so XB2 and XB3 went to W 2 (125 mV). With equal pair currents, THD at ss_hot,
code 0, read 1.6 dB worse than with XF (thd deck, schematic). 0.7 dB of it went when XN's
body was tied to its source in a trial deck, so XN's body effect is part of the cost and
the tail unit XN returns is the rest.

### 2.14 The tails near triode at the ss_cold trough

The headroom record at the ss_cold trough put OTA2's tail at 10.7 mV (code 15) and BUF1's
and DRV's tails at 27.4 and 30.4 mV (`make headroom`, schematic). The 0.75 V trough less
the pair's Vgs leaves about 0.1 V for the tail, the lvt pair at L 0.15 has a Vth of about
0.72 V there, and the W 8 buffer unit has a Vdsat of 86 mV at 10 uA. The OTA pairs went to
L 0.2, because the lvt Vth falls with L (at 10 uA a device, Vgs is 31 mV lower at ss_cold
and 19 mV at tt). OTA2's pair went to 48 um, so both pairs run at one current density.
The buffer tails became W 16 units (Vdsat 67 mV) with the vbb diode's unit to match, and
BUF1's pair W 56 and DRV's W 160. The least margin became 53.0 mV (OTA1's tail, ss_cold
trough, code 15, `make headroom`). With the L 0.2 pairs f0 spreads 1.82 times between
ss_hot and ff_cold at code 8 (1.72 times at L 0.15), and the wider DRV pair loads z2
(f0 -1.3 % and Q +0.011 at tt against W 120). The W 16 unit also put vbb about 40 mV
lower, so the rel ramp's device XMR (W 0.42, on vbb) carried half its current, rel came
448 ns after enable and out settled in 0.46 us (enable, tt). XMR at W 1 gives 306 ns and
0.32 us.

### 2.15 Larger OTA tail units made HD2 at low codes

The thd deck at ss_hot, code 0, gave -45.8 dBc with W 4, L 2 tail units, -44.6 dBc with
W 6, L 3 and -43.6 dBc with W 8, L 4 at the same W/L. Ideal current sources in place of
both tails gave -49.8 dBc (HD2 -51.6). Both OTAs' common sources carry the signal as
common mode, and the tail's drain capacitance and its Cgd onto the shared vbt line turn
it into tail current at 2 MHz, the mechanism of entry 2.9 on a smaller scale. A larger
unit has more of both, so W 4, L 2 was kept. thd_codes at ss_hot, code 0, then read
-45.7 dBc against an aim of -48, because f0 at code 0 falls to 9.5 MHz there after the
re-centring. The first cut's circuit with its tail line scaled to 9.8 MHz at code 0 gives
-45.6 dBc.

### 2.16 A subcircuit parameter named ln

Every ngspice run of a trial OTA stopped with "Formula() error", because ln is ngspice's
natural logarithm and a parameter of that name broke each expression in the subcircuit.
The parameter was renamed.

### 2.17 out left in1 by up to 87 mV while the clamps were closed

About 0.11 us after the enable edge, with the clamps still closed, out falls below in1
by 56 to 87 mV for about 10 ns (extracted core and bias, enable bench, wake_dip_mv). The
buffer tail line vbb comes up and lifts DRV's common source from 0.66 to 0.96 V, then
pulls it down to 0.33 V in about 10 ns, and the W 160 pair turns on within that time.
The charge of its channels is drawn from z2 and out through their clamps, whose
on-resistance is about 1 kohm. DRV's mirror gate, parked at vdd in power-down, adds
about 7 mV. On the schematic at tt a clamp on out four times as wide halved the dip,
and 10 kohm in series with DRV's tail gate took it to -28 mV. Neither is small: the
clamps share one drawn device, and a slower vbb also moves the rel ramp. It is not
mended, because the dip ends 0.2 us before the clamps open and moves neither
enable_settle nor wake_gain.

## 3. Benches and measurements

### 3.1 BUF1's stability probe read the biquad's loop

The stb bench at tt crossed 0 dB twice with the loop broken between w1 and fb1, at
14.1 MHz and at 425 MHz. The probe sits inside the biquad's main loop (z1, BUF1, OTA2, z2
and OTA1's n input), so the first crossing belongs to that loop and the second to the
buffer's own feedback, and a bench that took the first crossing would report the wrong
margin. benches/stb.sp finds every 0 dB crossing up to 20 GHz, reports the least
distance from -180 degrees over all of them, prints the last downward crossing
(buf1_last_crossing_mhz, interpolated in log f) and gives no figure when no downward
crossing is found or the gain ends above 0 dB. The project row buf1_own_crossing needs
that crossing above 100 MHz. At tt pm_buf1_deg read 71.5 (the biquad loop's, at 14.1 MHz,
with the buffer's own 79 degrees at 425 MHz) and pm_drv_deg 82.3 at 340 MHz.

### 3.2 stb printed a last crossing of 0

The stb bench at tt printed buf1_last_crossing_mhz = 0, and ngspice said "Complex data
cannot be used to fill an array of real data". After `ac` the frequency vector is complex,
so writing it into an element of a real vector failed and left the element at 0. The deck
takes real(frequency[i]).

### 3.3 stb's crossing frequencies sat on the sweep grid

The signoff run gave buf1_last_crossing_mhz = 437.279 at both tt and ss_cold, because the
deck printed the sweep point after each crossing. The crossing frequency is now
interpolated in log f with the same fraction as the phase (425.2 MHz at tt).

### 3.4 power gave no figure

The power bench at tt stopped with `RHS "-idd*vdd*1e3" invalid`, because .param vdd is not
visible inside .control. The deck measures the mean of v(vdd) over the same window and
uses it.

### 3.5 headroom.sp and ngspice's control language

`@m.x1.xcore.$dev[vds]` read [vds] as an index into the variable dev, vectors made before
an `op` were gone after it (a new plot), and `if '$side' eq 'trough'` never held. The deck
writes `{$dev}[vds]`, keeps the levels as `set` variables and chooses the side by
comparing numbers.

### 3.6 make records gave no figure once the model was in the configuration

Every run of `make records` printed "spice.osdi: there is no file
build/model/copal_vdba.osdi" and no figure. signoff loads the model's OSDI files in every
simulation, and the record flow copied the sources into each run folder without model/
and build/model/, while `make records` did not make the model. Each run folder now takes
model/ and build/model/*.osdi, and `make records` makes the model first.

### 3.7 f0 and Q were read at the -90 degree crossing instead of the pole pair

The trim and ac benches read f0 where the phase of out/in1 crosses -90 degrees and Q as
|H| there over |H(10 kHz)|, which gave 20.75 MHz and 0.710 at tt, mid code (signoff run
at 0a5da23, extracted core). A fit of the same sweeps to a second-order lowpass with a pure
delay put the pole pair at 23.95 MHz, Q 0.625, with 1.37 ns of delay. The -3 dB frequency,
20.86 MHz, agreed with the old reading, so the response looked right. Poles and zeros far
above the pair (DRV's lag, the in1 to z2 feedthrough through OTA1's pair, the mirrors'
poles) delay the response by about 1.4 ns, or 10 degrees at 20 MHz. A Q = 0.62 pair's
phase falls about 92 degrees a neper at f0, so the crossing sat about 16 % below the pair
and |H| there read Q about 14 % high. f0 and Q are now the fitted pole pair
(tools/pole.tcl, a least-squares fit of K exp(-s tau) / (s^2/w0^2 + s/(Q w0) + 1) to the
complex response up to 1.5 times the -3 dB frequency), used by the trim, ac and model
benches, with the -3 dB frequency and the -90 degree crossing printed beside it. The
design was centred again on the pair (section 5).

### 3.8 A note split a figure's line

The model fit stopped on "a1_hiNote: vsig: ..." where it expected 'name = number'.
ngspice's notes go to stderr and the deck's echoes to stdout, both into one log. The model
bench keeps stdout and stderr apart and checks both for errors.

### 3.9 The enable bench passed a filter with no gm

With both OTAs' tail gates on vss the enable bench read 0.125 us at tt, met. It took
the final level from its own last 0.5 us, so a filter stuck at any level passed, and
func runs only from an operating point. The final level is now the enabled filter's
operating point, taken before the transient, and a wake bench carries the 2 MHz tone
through a power-down slot and reads its gain from 1 us after the enable edge (row
wake_gain). On the planted fault ota_tails_dead the wake row read -27.6 to -51.8 dB at
the five corners and the enable bench 3 us at tt (patched copy, extracted).

## 4. The drawn core

### 4.1 The trim crowded the top code once the core was drawn

In the signoff run on the extracted core with 9 : 14 tails, f0 at mid code fell from
21.66 to 20.24 MHz at tt (the drawing's wiring and the capacitor array's fringe), ss_hot
trimmed to code 14 with ff_cold at code 2, and Q read 0.710 to 0.754 (ff_cold). OTA2's
tail went from 14 to 15 units, the array's centre dummy becoming an OTA2 unit so that both
sets keep their x centroid on the centre line. Q became 0.691 to 0.734 with trimmed codes
2 to 14 (superseded by entry 4.6).

### 4.2 The first circuit fault went uncaught on the drawn core

After copal_core got its layout key, the signoff run said "no item of spec:function_tt
went from pass to fail" for ota_mirror_diode_on_output. The patch changed
cells/copal_ota.spice only, while every row now simulates the extraction of the layout.
The patch now moves the mirror's diode in the schematic and in layout/copal_ota.tcl alike,
so LVS still matches, and its fault entry draws the core again (build = "make layout").
pass_db read -14.2 dB at tt on the patched copy.

### 4.3 What the drawing met

* LVS refused the schematic, because copal_core's estimated wire loads are ideal
  capacitors that cannot be drawn. They went with the layout key.
* The core script's own `port` procedure hid Magic's `port make` inside its namespace
  ("wrong # args"), so it was renamed portlabel.
* In the OTAs a via1 pad on a narrower metal1 stripe left notches (met1.2), and one
  metal1 block over the tail array's end dummies was wider than 3 um and took the
  wide-metal spacing (met1.3a). Stripes under pads and narrow joins were widened.
* In the buffers the vdd strap's metal1 reached 0.13 um past the mirror's gate strap and
  shorted x to vdd (LVS). The generator's ring with viagr and viagt/viagb overlapped
  contacts at its corners (ct.2, mcon.2). Pair dummies with the gate on vss and both
  diffusions on tail stayed in the netlist (3 devices against 2 in LVS) until their gates
  went to tail too. `::box` failed inside a namespace, because Magic's is magic::box.
* In the capacitors, 0.8 um z1 and z2 lanes 0.4 um apart coupled 12.5 fF, while 0.4 um
  lanes 1.4 um apart give 6.9 fF (0.7 % of C2, extraction).

### 4.4 OTA1's pair did not fit the drawing's grid

OTA1's pair of the centred copal_ota, W 40 in 6 fingers, is 6.667 um a finger, which
Magic's generator cannot draw on the 5 nm grid, so the drawing could not match the
schematic exactly. Both pairs went to 8 fingers with W and L unchanged, 5 um a finger in
OTA1 and 6 um in OTA2. Both OTAs keep one plan, and OTA2's row is 1 um taller. Magic's
extraction of copal_otas matched the two OTAs' netlists in Netgen.

### 4.5 XCD too near the w1 riser's via

Magic's DRC of the redrawn core reported capm.11 (MiM cap spacing to unrelated metal3
under 1.34 um), with XCD 0.8 um above the metal3 pad where the clamps' w1 riser meets its
track. XCD moved 0.7 um higher, 1.5 um from the pad.

### 4.6 The drawn core put f0 7 % low, Q 0.025 high and the trim at its ends

With the core drawn at 11 : 13 and the schematic's bias, the trim at the five corners
(`signoff sim signoff/copal.toml trim --samples 0`, extracted core) put f0 at code 8 7 to
9 % below the schematic's (19.39 against 20.95 MHz at tt) and Q at code 8 at 0.717
(ss_hot) to 0.755 (ff_cold). ss_hot trimmed to code 15 with f0 at 19.81 MHz, and the
corners' spread at code 8 grew from 1.82 to 1.85 times. The drawing's wiring adds about
1 pF to z1 and z2 in the whole core, more on z2 in proportion, which raises Q, and with
eleven fixed DAC units the codes 2 to 13 span about 1.9 times, which had left the trim
about 2 % each way on the schematic. The tails went to 11 : 14 (drawn again, 27 units in
one array), which takes Q down by the square root of 12 / 13. The DAC went to ten fixed
units, so the codes 2 to 13 span about 2.0 times. The bias block's PMOS turnaround became
unit instances, 10 into the vbt diode for 9 in the diode, which lifts the tail line by
11 % and centres f0. The signoff run at 527317f then gave Q 0.690 (ss_hot) to 0.727
(ff_cold) at mid code, trimmed codes 2 (ff_cold) to 13 (ss_hot) and f0 19.46 to
20.26 MHz. Each end of the trim keeps about 3.5 % of room, because ff_cold would pick
code 1 were f0 3.8 % higher and ss_hot code 14 were it 3.3 % lower.

## 5. The pole pair

### 5.1 out/in1 lagged 1.4 ns beyond its pole pair

The pole fit of the trim sweeps at tt, code 8, gave tau = 1.40 ns (schematic, new OTAs).
OTA1's pair Cgs carries in1 through the common source into z2, a zero pair in the right
half plane, and DRV's lag adds 2.6 degrees at 20 MHz. XCD, about 100 fF from in1 to z1,
takes 0.58 ns back with its zero, so tau is 0.72 to 0.94 ns over the corners at code 8 and
moves by less than 0.15 ns over the codes. DRV's lag stays, because 44 tail units in place
of 34 took it only to 2.1 degrees for 0.18 mW.

### 5.2 Q and f0 centred on the pole pair

The pole fit of the trim sweeps (schematic, 9 : 15, XF) gave Q 0.608 at tt, code 8 (0.599
to 0.621 over the corners) and f0 25.9 MHz at code 8, and ff_cold trimmed to code 0. Q
goes as the square root of the pair currents' ratio, (nt1 - 1) / (nt2 - 1) with XN, and
f0 as the root of their product times the unit current, 19 Iu / D with a vbt diode of D
units. 13 : 16 with D = 7 gave Q 0.683 to 0.715 and f0 16.7 (ss_hot) to 30.3 MHz
(ff_cold) at code 8. 14 : 17 with D = 8 put ss_hot at 15.7 MHz, at the trim's edge.
11 : 13 with D = 6 gave Q 0.696 to 0.728 at code 8 and trimmed codes 2 (ff_cold) to 13
(ss_hot). With eleven fixed units the codes 2 to 13 span 1.89 times against the corners'
1.82, so ss_hot would pick code 14 were f0 1.8 % lower and ff_cold code 1 were it 2.8 %
higher (superseded by entry 4.6).

### 5.3 THD at code 0 short of the -48 dBc aim

thd_codes at code 0 (signoff run at 527317f, extracted core) read -46.0 dBc at tt, -43.0
at ss_hot, -45.1 at ss_cold, -46.3 at ff_hot and -49.5 at ff_cold, with HD2 leading
(-43.5 dBc at ss_hot). The row's limit of -40 dBc is met, and the aim set when the
cascode bias was mended was -48. The common-source swing modulates the tail current
(entry 2.15), and the loop holds the OTAs' input error less tightly as f0 falls toward the
2 MHz tone. With ten fixed units and the tail line centred on the drawn core, code 0 at
ss_hot sits at 9.1 MHz (10.7 MHz before), so its HD2 rose by about 2 dB. No fix was kept.
A 5 pF capacitor on vbt (a trial on the bias schematic) gained 0.45 dB, larger tail units
lose (entry 2.15), and eleven fixed units would give back part of it but leave the trim
only about 1.5 % of room at each end. Code 0 serves only a part that runs fast, and at
each corner's trimmed code THD is -51.0 dBc or better (thd with `--at code=N`, signoff
sim, extracted): -53.8 at tt code 7, -53.9 at ss_hot code 13, -52.3 at ff_cold code 2,
-51.0 at ss_cold code 6 and -54.5 at ff_hot code 7.

## 6. The model

### 6.1 The model's f0 read low at every corner

The first model bench at five corners put the model's f0 0.6 to 0.8 % below the
transistors' at tt, ss_hot, ff_cold and ss_cold, even at codes 0 and 15 where its Gm is
fitted, and 2.7 % below at ff_hot (code 8). Each capacitor node's capacitance was measured
with the other node held, so the 12.5 fF of wiring between z1 and z2 and in1's 17 fF into
z2 counted as capacitance to ground at both ends, while in the filter z1 and z2 move apart
and those capacitors act across them. The model carries them as floating capacitors (CX
and CF2 in model/copal.spice), fitted from what reaches z2's hold as z1 moves, less OTA2's
current through BUF1, and as in1 moves, and the nodes keep only their capacitance to
ground. The model's f0 then read 0.38 to 0.47 % low, and 2.37 % at ff_hot (entry 6.2).

### 6.2 OTA2 lost Gm at code 0 at ff_hot, so the model's code law bent

At ff_hot the model's f0 at code 8 was 2.4 % low while codes 0 and 15, its fit points,
were within 0.7 %. OTA2's Gm was 139.8 uS at code 0, 85 % of its pair's gm (164.9 uS,
schematic), against 93 % at codes 8 and 15, and the pair's Vds - Vdsat at the crest was
3 mV and -4 mV at code 0 (`signoff sim records/records.toml headroom --corner ff_hot
--schematic --at code=0`) and 65 mV at code 8. At ff_hot and a low tail current OTA2's pair
sat at the edge of saturation at the crest, so less of its signal current reached z2, and
the fitted exponent of Gm against the tail current rose to 1.10 (0.95 at tt). It was left
open while every row held, until the headroom record at codes 0 and 15 showed OTA2's pair
at -4.4 mV at the ff_hot crest, 4.0 mV at x_ff_hot_1v7 and OTA2's tail at 10.7 mV at the
ss_cold trough at code 15 (schematic). Entries 2.13 and 2.14 repair both.

### 6.3 The model's step started at VCM instead of VCM - 100 mV

The model bench's log said "Note: vsig: dc value used for op instead of transient time=0
value", and the step's waveform began at VCM. ngspice takes a source's dc value, not its
pulse's first level, for the transient's operating point. The step's deck alters the
source's dc to VCM - 100 mV before the transient.

### 6.4 The model fit's own faults, found by its tests

tests/model_fit.test, on cases written by tests/cases/make_model_cases.tcl, found four
faults. vl read 0.73 % low on a curve that ends at 2.7 vl, because Imax was taken as the
half swing between the sweep's ends. Gm falling with the code was fitted to agm = -0.95
and written out, outside the model's range. "1e999" was read as a number (an infinity).
A parameters file without its model cards was compared without complaint. The tanh is
now fitted by least squares over the whole curve (vl by golden section, Imax linear) and
must be tanh-shaped (rms residual at most 5 % of Imax). The fitted exponents must lie in
the model's ranges, a figure must be a finite decimal number, a comparison needs every
parameter line, the curve and step files' sweep columns must agree, and in1 must step at
100 ns. The four tests that had failed pass, 104 of 104.

### 6.5 The model's pole pair read 1.5 to 2.4 % low

Once f0 and Q became the fitted pole pair, `signoff sim signoff/copal.toml model
--samples 0` put the model's f0 1.55 to 2.41 % below the transistors' at tt, ss_hot,
ff_cold and ss_cold (-1.88 % at tt, code 8) and its Q up to 0.8 % high, although the -90
degree crossing had agreed within 0.45 % at tt. Two terms were found at tt by holding z1
and z2 in both filters, solving the free filter from the held responses and swapping one
model response at a time for the transistors'. First, the OTAs' excess phase was one pole.
OTA1's Gm keeps 0.9995, 0.982 and 0.923 of its magnitude at 20, 100 and 200 MHz while its
phase falls to -3.95, -19.6 and -39.5 degrees, where a pole with the same phase at 20 MHz
keeps 0.998, 0.946 and 0.826, so the model's Gm inside both loops fell off above f0.
Second, z2's conductance in place falls from 2.68 uS at 100 kHz to 0.77 uS at 20 MHz (z1's
from 1.82 to 1.54 uS) as the buffers' outputs lag the gates they bootstrap, which the
model's constant go missed. The excess phase is now a second-order Bessel section, a delay
td fitted to the same phase, which stays within 0.4 % and 0.5 degrees of OTA1's Gm to
200 MHz. A capacitance cb from each capacitor node to its buffer's output is fitted from
the node's real part at 100 kHz and 20 MHz. z2 is measured in place with w1 left to BUF1,
and OTA2's Gm is taken off. At tt, code 8, the delay took the error from -1.88 to -1.32 %
and cb to -0.27 %. `make model-params` then gave f0 within 0.27 % and Q within 0.44 % at
tt, ss_hot, ff_cold and ss_cold, with f0 at ff_hot still 2.49 % low at code 8 (entry
6.2).

### 6.6 A first-order all-pass for the delay crashed the cubic-law fault's step

With the excess phase as a first-order all-pass, the model bench under
tests/faults/model_cubic_gm.patch stopped at 124 ns of the step ("Timestep too small",
`signoff sim signoff/copal.toml model --corner tt` on a patched copy), so model_step had
no figure, and a crash is no catch. An all-pass passes the OTA's current through inverted
at high frequency, so once the cubic law turned back the loop ran away to kilovolts within
nanoseconds. The second-order Bessel section falls off at high frequency. The patched
model's step now runs away with figures (step_err_pct 5.3e8 to 1.3e9 % at four corners,
so the row fails, while at ff_hot, where vl is 113 and 117 mV, the step settles within
0.11 %). f0 at tt read -0.27 % against the all-pass's +0.15 %.

### 6.7 The model fit stopped on OTA1's Gm leading at 20 MHz

On the centred schematic the model bench stopped in the fit with "OTA1 Gm at code 0:
phase 0.73 deg leads" (`signoff sim signoff/copal.toml model --corner tt --samples 0
--schematic`). XCD adds j w Cd, 12.9 uS at 20 MHz, to the current that in1 drives into the
held z1, and at code 0 that is more than OTA1's own lag there (11.4 uS). The bench holds
in1 as well and reads what reaches in1 as z1 moves, with w1 and z2 held. That gives
102.4 fF at tt (88.7 to 117.3 fF over the corners), the same within 0.2 % at codes 0, 8
and 15 and at 0.1 and 20 MHz. Its current comes off OTA1's figure before the delay is
fitted, and the model carries it as CF1 from in1 to z1. The five corners then gave f0
within 0.43 % and Q within 0.99 % (schematic).

### 6.8 The z1 to z2 coupling read below zero

Before the re-centring the model bench had stopped on the schematic with a negative z1 to
z2 coupling cx. On the centred schematic cx reads -1.07 to -1.56 fF at 20 MHz over the
five corners (code 8) and +0.17 fF at 100 kHz (tt). It is no capacitance. z1 moves BUF1's
common source, whose tail's Cgd moves the buffers' shared tail line vbb, and DRV carries
that into z2. With vbb held by 1 F in a copy of the bench's deck at tt, cx read +0.27 to
+0.39 fF at codes 0, 8 and 15. A floating capacitance between -0.5 % of C2 (-4.4 to
-5.6 fF over the corners) and zero is now fitted as zero, and the nodes' capacitances to
ground keep what was read. At tt the model with cx = 0 in place of -1.2 fF moved f0 and Q
by less than 0.01 % at codes 0, 8 and 15. Below that floor the fit stops, because a wrong
sign or figure reads far below it. With tt's figures, BUF1's phase with its sign swapped
gives -83 fF, OTA2's -174 fF, and OTA2's Gm taken at 100 kHz -87 fF. The hold current's
sign swapped gives +256 fF, which leaves z2 a negative capacitance, so the fit stops there.

### 6.9 The model's Q read up to 1 % high

With CF1 in the model the five corners put its Q 0.30 to 0.99 % above the transistors',
worst at code 15 at every corner, and its f0 0.12 to 0.43 % low (schematic). The causes
were found at tt by holding in1, z1 and z2 in both filters, solving the free filter from
the held responses from 0.1 MHz to 1 GHz and putting one transistor response at a time in
the model's place (scratch decks). At code 15 DRV's gain was worth 0.29 points of Q,
because it sags 0.18 % between 1 and 20 MHz as vbb follows DRV's common source through
its tail's Cgd (2.6 to 3.2 % of z2 from 10 MHz up, with a pole near 7 MHz). The in1 to z2
branch was worth 0.15 points, because it has a real part of 0.29 to 0.43 uS at 20 MHz over
the codes, growing as f^2, which a plain capacitor lacks. OTA1's n input, which lags a
little less than its p input, was worth 0.18 points, and z1's path into out through vbb
0.07. Each buffer's gain now has a doublet (sag, tsag), fitted with its pole from the gain
at 0.1, 5 and 20 MHz. DRV's sags 0.21 to 0.27 % above 5.7 to 7.7 MHz over the corners, and
BUF1's does not sag. The in1 to z2 branch is cf2 behind rf2 (31.6 to 52.6 kohm). The five
corners then gave f0 within 0.33 % and Q within 0.49 % (schematic). OTA1's two inputs
still share one Gm.

## 7. Risks seen while the first cut's blocks were built

The block characterisation decks of the first cut (schematic) showed the risks below.
Later entries supersede them where they say so.

* BUF1 and DRV have a DC gain of about 0.97 (single stage, loop gain about 33 dB), so the
  filter's DC gain is -0.31 dB (ac, tt).
* BUF1 alone gives THD of -40.6 dBc at ss_cold (2 MHz, 200 mVpp), with no margin to the
  thd row's -40 dBc at that corner.
* The OTA mirror pole falls to 243 MHz at code 0 at ff_hot, and OTA2's output cascode XC2
  is near the edge of saturation at ss_hot.
* The Gm ratio of code 15 to code 0 is 2.24 against the ideal 2.36, and Gm moves by about
  15 % either way over temperature (gm/Id goes as 1/T in weak inversion).
* Under mismatch one of 6 seeds put vbb 9.5 % low, because the 4-unit sink and 3-unit
  PMOS diode in copal_bias dominate.

The bias block was characterised alone in the first cut, with decks that are not kept
(schematic, W 2, L 2 OTA tail units, a vbt diode of 5 units and a plain W 4, L 1 vbb
diode). The figures below therefore describe that cut, not the present block.

* The tail line's unit current at tt was 1.150 uA at code 0 and 2.711 uA at code 15, a
  ratio of 2.356 against the ideal 26 / 11 = 2.364, monotonic over the 16 codes. Six
  mismatch seeds gave a least step of 0.81 LSB.
* The iref pin sat at 0.640 V at tt, 0.700 V at ss_cold and 0.588 V at ff_hot.
* After the enable edge vbt settled within 1 % in 126 ns at tt, code 8, because the
  reference current itself charges about 2 pF of mirror gates on the pin. rel rose 157 to
  261 ns after the edge over the corners and codes tried, always after vbt had settled.
* A code step from 7 to 8 at tt moved vbt within 1 % of its step in 10 ns, with a glitch
  of +5 and -1.4 mV (superseded by entry 8.7).
* rel fell 0.8 ns and pdb 1.1 ns (into 100 fF) after pd rose, at tt.

## 8. The whole macro and the other responses

### 8.1 The band-stop notch was shallow at the fast corners

The first modes run (extracted core, bias schematic, mid code) gave the notch at -24.7
dB at tt, -21.9 dB at ff_cold, -23.3 dB at ff_hot and -27.5 dB at ss_hot, against at
most -25 dB, where the plan expected about -32 dB. At the zero the real parts of the
numerator cancel, so the depth is set by what is left of its imaginary part against the
denominator's w C1 gm2. The in1 path carries the lag of OTA1's Gm and of BUF1, which
the in3 path lacks, and XCD's lead, j w Cd gm2, takes part of it back. With XCD at
102 fF the lag was left over at every corner. An ideal capacitor added beside XCD on a
scratch copy of the extracted netlist deepened the notch at every corner, to -28.7 dB
at ff_cold with 80 fF more and -33.2 dB with 100 fF more. The same capacitor loads z1,
and the band-pass peak, about C1 / C1t, fell with it, to -0.96 dB at ss_hot with 100 fF
more against at least -1 dB. XCD went from 7 to 9.35 um a side (about 180 fF), which
keeps both rows clear: the notch reads -27.8 dB at ff_cold and -46.2 dB at ss_hot, and
the band-pass peak -0.58 to -0.87 dB. f0 at mid code fell by 1.7 % and Q by 2.2 %
(0.684 at tt), and the trim still picks code 13 at ss_hot and code 2 at ff_cold. The
200 MHz rejection rose, because XCD's feed also cancels part of the in1 feedthrough
into z2.

### 8.2 The high-pass gain at 100 MHz missed at ff_hot

hp_pass_db read -1.70 to -2.12 dB over the corners, -2.12 dB at ff_hot against at least
-2 dB. The divider of C2 against z2's own capacitance takes 1.44 dB at tt, so z2 carries
about 190 fF, where the plan assumed 85 fF. DRV takes 0.40 dB more at 100 MHz.
Narrowing the z1 and z2 tracks from 0.8 to 0.4 um lifted the worst figure to -2.09 dB,
and a longer DRV mirror gained nothing. The row stays pending with its three attempts
(doc/attempts/hp_pass.md).

### 8.3 Scratch decks read f0 9 % low

A copy of a signoff run's deck (run.sp and cells.spice), run by hand with ngspice in
another folder, gave the lowpass f0 at 19.20 MHz where the signoff run had given 21.10
MHz from the same files. signoff's .spiceinit sets `ngbehavior=hsa`, and without it the
kit's models are read differently. Scratch runs now use the same .spiceinit through
SPICE_USERINIT_DIR.

### 8.4 What the bias block's drawing met

* vdd was shorted to vss (signoff pex: "the ports vdd and vss are shorted"). The digital
  strips came out 0.2 um wider than the place first chosen for the vss strap, so every
  n-ring's metal1 top side ran into it. The strap moved right.
* One unit row's gates floated (LVS: 46 nfet classes against 42), because the iref riser
  over the left dummy column started above row 0's gate tap. The riser now spans every
  iref tap.
* Magic gave 220 metal1 spacing markers where the cascode drain stubs started 5 nm
  beyond their contacts, and LU.2 (n-diffusion more than 15 um from a p-tap) in the
  array's middle rows. The stubs start inside the contacts, and an li tap strip crosses
  the middle channel.
* A PMOS diode tie's li pad sat too near the n-ring (li.3), a metal1 bar stopped short
  of an mcon (met1.5), the vss strap sat 0.08 um from XMT's bar (met1.2), and the pdb
  and rel tracks ran 0.16 um past the cell's edge. The macro's outline check found the
  last one. Each was moved or trimmed.

### 8.5 The macro's outline came out twice its size

The first LEF of the macro gave SIZE 834.3 by 178 um for a macro of 417.15 by 89 um.
Magic reads the FIXED_BBOX property in the units of its snap grid. The leaves' scripts
run the kit's device generators, which leave the snap at internal units (5 nm), while
the macro's script runs none, so its snap stayed at lambda (10 nm). The macro sets
`snap internal` before it writes the property and takes the values from the box. Both
leaves' GDS also hold the same generated device cells, named by a hash of their
parameters, so the macro reads them with `gds noduplicates true`.

### 8.6 The DAC fault went uncaught once the bias was extracted

After copal_bias got its layout key, the signoff run said "no item of spec:model_f0
went from pass to fail" for dac_msb_half_units. The patch changed
cells/copal_bias.spice only, while every row now simulates the extraction of the drawn
bias, as entry 4.2 found for the core. The patch now takes the same four units out of
the drawn array too: their drains go to vss and their cascodes become dummies, in the
schematic and in layout/copal_bias.tcl alike, so LVS still matches, and its fault entry
draws the layouts again (build = "make layout"), which the first clean-clone run showed
it lacked. A unit drawn as a dummy in the middle of the array shorted iref to vss,
because the array's gates are one line, so the units keep their gates on iref. On a
patched copy the model bench read model_f0 at 14.0 to 14.1 % at every corner.

### 8.7 The datasheet kept two claims of earlier designs

The datasheet said that a code changed while the filter is enabled moved the tail line
within about 10 ns, the first cut's figure (section 7), and that a PTAT reference held
f0 from -40 to 85 C without a second trim, from the records made with XCD at 102 fF and
the bias block as a schematic. Neither was run again when the bias block was drawn and
XCD grew. On the present design:

* A scratch deck on the extracted core and bias (tt, enabled, the code pins stepped
  through 1 kohm, not kept) brought vbt within 10 % of its step 81 ns after the edge
  from 7 to 8, having first moved 3.3 steps the wrong way, and 84 ns after the edge
  from 8 to 7, having overshot by 6 steps.
* ac_ptat of records/records.toml at code 7, the code trimmed at tt (extracted), read
  f0 at 19.76 MHz at 27 C and 1.8 V, 18.74 MHz at -40 C and 1.8 V, and 18.36 MHz at
  -40 C and 1.7 V. The earlier record's 19.00 MHz at -40 C already sat on the limit.

The datasheet's sections 3 and 9 now say what the drawn design does.
