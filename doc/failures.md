# COPAL design failures

Each failure met while the circuits and benches were built: what was seen, its
cause and its fix. Figures are from the schematic (sky130 transistors, estimated
wire loads) at tt unless a corner is named, and name the run that showed them.

## Q 0.946 with equal OTA tails
- Seen: ac at tt, mid code, with 8 : 8 tail fingers (equal gm): q = 0.946
  against 0.601..0.813.
- Cause: the parasitics on z1 and z2 (pair and buffer gates, clamp junctions,
  wires) and BUF1's lag inside the loop raise the measured Q above
  sqrt(gm1 C2 / (gm2 C1)) = 0.707.
- Fix: the tail ratio nt1 : nt2, unit fingers on the one vbt line, centres the
  measured Q; Q goes as sqrt(nt1 / nt2). 8 : 17 gave q = 0.709 (ac deck at tt,
  before the fix below); that fix (CT) raised it to 0.718, and 8 : 18 then
  gives q = 0.706 (ac, tt), 0.680..0.720 over the 30 fixed-seed mismatch
  samples.

## A -27 dB feedthrough floor from 120 to 250 MHz (CT: superseded, see the CT entry below)
- Seen: ac at tt: |out/in1| flattened at about -27 dB from ~120 MHz to 250 MHz
  with excess phase; func at tt gave rej_db = 27.2 against 26 (1.2 dB margin).
- Cause: OTA1's common source was a floating node (a tail current source). The
  in1 signal crossed M1's Cgs onto it and M2's Cgs onto z2: a capacitive divider
  of about (Cgs / 2) / C2 straight past both integrators.
- Fix: CT, 1 pF of MIM (two of the 0.5 pF capacitor units, in copal_caps) from
  OTA1's common source to vss. It grounds that node above f0; with the mirror
  load the pair's Gm is unchanged. Tried in the ac deck at tt with an ideal
  capacitor first: 0.5 pF gave -35.7 dB at 200 MHz, 1 pF -39.3 dB, 2 pF
  -39.2 dB; the same capacitor on OTA2 as well made Q 0.735 and did not help
  (OTA2's feedthrough is not on the signal path). With CT the func run at tt
  gives rej_db = 38.8 and pass_db = -0.35.

## BUF1's stb probe read the biquad's loop
- Seen: stb at tt: the loop broken between w1 and fb1 crosses 0 dB twice,
  at 14.1 MHz and at 425 MHz. The probe sits inside the biquad's main loop
  (z1 -> BUF1 -> OTA2 -> z2 -> OTA1's n input), so the first crossing belongs to
  that loop and the second to the buffer's own feedback.
- Cause: a bench that took the first crossing would report the biquad loop's
  margin as the buffer's.
- Fix: benches/stb.sp finds every 0 dB crossing up to 20 GHz, reports the
  least distance from -180 degrees over all of them, prints the last downward
  crossing (buf1_last_crossing_mhz, interpolated in log f) and gives no figure when no downward
  crossing is found or the gain ends above 0 dB. The project's own row
  buf1_own_crossing (signoff/copal.toml) needs that crossing above 100 MHz.
  At tt: pm_buf1_deg = 71.5 (the biquad loop's, 14.1 MHz; the buffer's own is
  79 degrees at 425 MHz), pm_drv_deg = 82.3 at 340 MHz.

## stb printed a last crossing of 0
- Seen: stb at tt printed buf1_last_crossing_mhz = 0 and ngspice said
  "Complex data cannot be used to fill an array of real data".
- Cause: after `ac`, the frequency vector is complex; writing it into a real
  vector element failed and left the element at 0.
- Fix: the deck takes real(frequency[i]).

## stb's crossing frequencies sat on the sweep grid
- Seen: signoff run: buf1_last_crossing_mhz was 437.279 at both tt and ss_cold.
- Cause: the deck printed the sweep point after each crossing, not the crossing.
- Fix: the crossing frequency is interpolated in log f with the same fraction
  as the phase (425.2 MHz at tt).

## THD at ss_cold missed by 0.3 dB: the buffers out of input range
- Seen: signoff run: thd -39.71 dBc at ss_cold against at most -40 dBc, mostly HD2.
- Cause (review R1): the buffers' standard-Vt PMOS mirror diodes (L 0.3, |Vsg| ~1.3 V at
  1.7 V, -40 C) put the pair's drain near 0.37 V, so BUF1's XM1 left saturation at the
  0.95 V crest; the W 4 tails sat at their Vdsat at the 0.75 V trough.
- Fix: mirrors at L 0.2 (|Vsg| ~1.1 V there), tails W 8 per unit, OTA tails W 4 per unit
  (next entries). thd at ss_cold, mid code: -53.2 dBc (signoff sim, schematic).
  `make headroom` now records Vds - Vdsat of every signal-path device at trough and crest.

## lvt buffer mirrors leaked 3.8 uA in power-down at ff_hot
- Seen: pd at ff_hot with lvt PMOS mirrors (L 0.35) in BUF1 and DRV: i_ua = 3.77 against
  at most 1 (signoff sim, schematic). A probe deck read 2.96 uA through DRV's XM4 and
  0.77 uA through BUF1's.
- Cause: in power-down the mirror gate is pulled to vdd, so XM4 is off with Vgs = 0 and
  |Vds| ~0.95 V into the clamped output; an lvt PMOS at L 0.35 leaks ~185 nA/um there.
- Tried: a standard-Vt header (W 48 / 16, L 0.15) in series with the mirrors: 0.88 uA,
  the short header leaking itself. Device probe at ff_hot, |Vds| 0.95 V, W 16: standard
  Vt L 0.15 88 nA, L 0.3 0.002 nA; lvt L 0.35 2971 nA, L 0.5 421 nA, L 0.7 117 nA; and
  |Vsg| at 170 uA at ss_cold 1.08, 1.32, 0.84, 0.91, 0.95 V.
- Fix: standard-Vt mirrors at L 0.2 (below).

## A mirror at L 0.15 cost the filter 0.3 dB of DC gain
- Seen: ac at tt with DRV's mirror at L 0.15: dc_gain_db -0.64, pass_db -0.71 (0.29 dB
  from the function row's edge).
- Cause: the out/in1 DC gain is DRV's closed-loop gain A / (1 + A); a short mirror's gds
  took A from ~27 to ~13.
- Fix: L 0.2. Whole-filter runs of DRV's mirror length, schematic: L 0.15 / 0.2 / 0.25 /
  0.3 gave dc gain -0.64 / -0.37 / -0.34 / -0.34 dB at tt, THD at ss_cold -53.0 / -51.8 /
  -49.9 / -44.5 dBc and the pair's crest margin there - / 139 / 85 / 35 mV; pd at ff_hot
  0.15 / 0.07 / 0.07 / 0.07 uA. BUF1 takes the same length.

## The OTA tails 7 mV from triode at the ss_cold trough
- Seen: headroom at ss_cold with W 2 / L 2 tail units: OTA2's tail 7.2 mV above Vdsat at
  in1 = 0.75 V (the short pair's Vgs is higher than the first cut's).
- Fix: tail unit W 4 / L 2 (and the vbt diode, XB1 and the rel gate device with it): 30 mV
  (make headroom). The per-unit current did not move (17.65 uA for OTA1's 9 units at tt).

## The buffers carried 92 and 316 uA, not 100 and 340
- Seen: headroom at tt: BUF1 92.6 uA, DRV 316 uA (review R3).
- Cause: the vbb diode sat at Vds = Vgs ~0.7 V, the tails near 0.25 V; at L 1 the unit's
  current depends on Vds.
- Fix: a self-cascode on the diode (an lvt device on top, gate on vbb) puts the unit's
  drain near the tails' Vds. A narrow top device (W 6) lowered it the wrong way (0.09 V,
  tails at 111 / 380 uA); W 40 / L 0.5 gives 0.17 V and 99.9 / 340.4 uA at tt, 98.1 / 333.8
  at ss_cold.

## The power-down clamps did not conduct at ss_cold
- Seen (review R2): entering power-down from operation at 1.7 V, -40 C, z1 stayed 8.6 mV
  off in1 after a 2 us slot; the pd and enable benches started in power-down and could not
  see it.
- Cause: standard-Vt halves with Vgs 0.85 V against Vth ~1.0 V.
- Fix: lvt halves (NMOS W 1 L 0.15, PMOS W 2 L 0.35); both benches now start from
  operation through a 2 us slot and print the clamp error: at most 0.04 mV at every
  corner (pd, schematic).

## CT, the common-source capacitor, made HD2 at low codes
- Seen (review R6): thd at tt code 0 -35.9 dBc (schematic): OTA1's inputs in1 and z2 both
  carry the signal, so its common source follows a ~100 mV common mode and CT (1 pF)
  drew ~1.3 uA at 2 MHz out of a 9-16 uA tail.
- Tried, tt, schematic (thd code 0 / code 8, rej_db): CT's other plate on out 24.7 dB of
  rejection (the pair, a follower from in1, pushed gm vin into out); on w1 -54.6 / -59.4
  dBc, 32.2 dB, BUF1 loaded; on z1 58.6 dB but Q 0.51 (a path into the integrator); on
  DRV's tail node -47.8 / -54.3 dBc, 33.5 dB (2 pF there: 32.7 dB).
- Fix: no capacitor. The feedthrough is the pair's Cgs, so the pair is drawn at L 0.15
  (W 30, 6 fingers) instead of 0.42 (W 80), a seventh of the gate area: thd -49.7 / -55.3
  dBc, rej_db 41.3 at tt, with nothing on the common source. The smaller parasitics
  lowered Q, and the tails went from 8 : 18 to 9 : 14 (below).

## Q and f0 re-centred after the repairs
- Q 0.622 with 8 : 18 once the pair shrank; 8 : 14 gave 0.683, 8 : 13 0.696; the buffer
  changes then gave 0.679; 10 : 15 0.727 at tt (ff_cold 0.750), 10 : 16 0.709 but
  ff_cold trimmed to code 0; 9 : 14 gives Q 0.711 at tt (0.693 ss_hot .. 0.733 ff_cold)
  and trimmed codes 2 (ff_cold) to 12 (ss_hot) (ac, trim, schematic).

## power gave no figure
- Seen: power at tt: `RHS "-idd*vdd*1e3" invalid`.
- Cause: .param vdd is not visible inside .control.
- Fix: the deck measures the mean of v(vdd) over the same window and uses it.

## A three-finger tail crashed ngspice ("Pclm negative")
- Seen: an OTA tail drawn as nt = 3 fingers stopped ngspice with
  "Pclm negative" (schematic, OTA block deck).
- Cause: the sky130 nfet models are binned by total width, so some W/L
  combinations fall on bin edges whose fitted parameters are invalid; the same
  binning makes an nf > 1 device carry a different current per finger than an
  nf = 1 unit (W 4 / L 2 with nf = 4 carried 0.6x a unit per finger).
- Fix: tails are at least 8 fingers; the bias block's ratioed mirrors are
  separate nf = 1 instances of one geometry. Left open: XB1, the OTA's
  single-unit cascode-bias device, carries 12 % less than a tail finger (same
  binning), which only shifts the cascode bias.

## The trim crowded the top code once the core was drawn
- Seen: signoff run, extracted core, 9 : 14 tails: f0 at mid code fell from 21.66 to
  20.24 MHz at tt (the drawing's wiring and the capacitor array's fringe), and ss_hot
  trimmed to code 14 with ff_cold at 2; Q 0.710 .. 0.754 (ff_cold).
- Fix: OTA2's tail 14 -> 15 units (the array's centre dummy became an OTA2 unit, so
  both sets keep their x centroid on the centre line): Q 0.691 .. 0.734 and trimmed
  codes 2 .. 14, with two codes of room at the bottom and 1.3 at the top (ss_hot
  needs 13.35 by interpolation; code 14 is the nearer).

## The first circuit fault went uncaught on the drawn core
- Seen: signoff run after copal_core got its layout key: "no item of spec:function_tt
  went from pass to fail" for ota_mirror_diode_on_output.
- Cause: the patch changed cells/copal_ota.spice only; every row now simulates the
  extraction of the layout, which the patch did not touch.
- Fix: the patch moves the mirror's diode in the schematic and in layout/copal_ota.tcl
  alike (LVS still matches), and its [[fault]] rebuilds the core (build = "make
  layout"): pass_db -14.2 dB at tt on the patched copy.

## Layout: what the drawing met
- LVS refused the schematic: copal_core's estimated wire loads are ideal capacitors,
  which can't be drawn; they went with the layout key.
- copal_core.tcl's own `port` procedure hid Magic's `port make` inside its namespace
  ("wrong # args"); renamed portlabel.
- OTAs: a via1 pad on a narrower metal1 stripe left notches (met1.2); one metal1
  block over the tail array's end dummies was wider than 3 um and took the wide-metal
  spacing (met1.3a). Fixed by widening stripes under pads and narrow joins.
- Buffers: the vdd strap's metal1 reached 0.13 um past the mirror's gate strap and
  shorted x to vdd (LVS); the generator's ring with viagr and viagt/viagb overlapped
  contacts at its corners (ct.2, mcon.2); pair dummies with the gate on vss and both
  diffusions on tail stayed in the netlist (LVS: 3 devices against 2) until their
  gates went to tail too; `::box` failed inside a namespace (Magic's is magic::box).
- Capacitors: 0.8 um z1 and z2 lanes 0.4 um apart coupled 12.5 fF; 0.4 um lanes 1.4 um
  apart give 6.9 fF (0.7 % of C2, extraction).

## The bias block had no wire-load estimates
- Seen: a reading of the change: README and signoff/copal.toml said copal_bias is a
  schematic "with estimated wire loads", but it held none; the core's estimates on vbt
  and vbb had stood for those routes, and they went when the core was drawn.
- Fix: copal_bias carries estimates on its four output lines (vbt, vbb, pdb, rel,
  20 fF each, ~200 um to the core's ports) until it is drawn.

## headroom.sp: ngspice's control language
- Seen: `@m.x1.xcore.$dev[vds]` read [vds] as an index into the variable dev; vectors
  made before an `op` were gone after it (a new plot); `if '$side' eq 'trough'` never held.
- Fix: `{$dev}[vds]`; the levels kept as `set` variables; the side chosen by comparing
  numbers.

## make records gave no figure once the model was in the configuration
- Symptom: every run of `make records` printed "spice.osdi: there is no file
  build/model/copal_vdba.osdi" and no figure.
- Cause: signoff loads the model's OSDI files (signoff/copal.toml, [spice] osdi) in
  every simulation, and tools/records_long.sh copied the sources into each run folder
  without model/ and build/model/; `make records` did not make the model.
- Fix: each run folder takes model/ and build/model/*.osdi, and `make records` makes
  the model first (its model bench and model decks need both).

## The model's f0 read low at every corner
- Symptom: the first model bench at five corners gave the model's f0 0.6 .. 0.8 % below
  the transistors' at tt, ss_hot, ff_cold and ss_cold, even at codes 0 and 15 where
  its Gm is fitted, and 2.7 % below at ff_hot (code 8).
- Cause: each capacitor node's capacitance was measured with the other node held, so
  the 12.5 fF of wiring between z1 and z2 (the extraction's z1 - z2 capacitor) and
  in1's 17 fF into z2 counted as capacitance to ground at both ends; in the filter z1
  and z2 move apart and those capacitors act across them.
- Fix: the model carries them as floating capacitors (CX, CF2 in model/copal.spice),
  fitted from what reaches z2's hold as z1 moves (less OTA2's current through BUF1)
  and as in1 moves; the nodes keep only their capacitance to ground. The model's f0
  then reads 0.38 .. 0.47 % low, and 2.37 % at ff_hot (next entry).

## At ff_hot OTA2 loses Gm at code 0: the model's code law bends
- Seen: at ff_hot the model's f0 at code 8 is 2.4 % low while codes 0 and 15, its fit
  points, are within 0.7 %. OTA2's Gm is 139.8 uS at code 0, 85 % of its input pair's
  gm (164.9 uS, schematic), against 93 % at codes 8 and 15; the pair's Vds - Vdsat at
  the crest is 3 mV and -4 mV at code 0 (`signoff sim records/records.toml headroom
  --corner ff_hot --schematic --at code=0`), 65 mV at code 8 (doc/headroom.md).
- Cause: at ff_hot and low tail current OTA2's pair sits at the edge of saturation at
  the crest, so less of its signal current reaches z2 (why its cascode leaves so little
  room there at code 0 was not traced); the fitted exponent of Gm against the tail
  current rises to 1.10 (0.95 at tt).
- State: left open at first, since every row held (ff_hot trimmed to code 8, where the
  margin was 65 mV). The headroom record (`make headroom`, doc/headroom.md) then ran at
  codes 0 and 15 too: OTA2's pair at -4.4 mV at the ff_hot crest and 4.0 mV at
  x_ff_hot_1v7 at code 0, and OTA2's tail at 10.7 mV at the ss_cold trough at code 15
  (schematic). Both are repaired (the next two entries after the model's).

## The model's step started at VCM instead of VCM - 100 mV
- Symptom: "Note: vsig: dc value used for op instead of transient time=0 value" in the
  model bench's log, and the first line of the step's waveform at VCM.
- Cause: ngspice takes a source's dc value, not its pulse's first level, for the
  transient's operating point.
- Fix: the step's deck alters the source's dc to VCM - 100 mV before the transient.

## A note split a figure's line
- Symptom: the fit stopped on "a1_hiNote: vsig: ..." (not 'name = number').
- Cause: ngspice's notes go to stderr and the deck's echoes to stdout, both into one log.
- Fix: benches/model.sh keeps stdout and stderr apart and checks both for errors.

## The model fit's own faults, found by its tests
- Seen (tests/model_fit.test, cases written by tests/cases/make_model_cases.tcl): vl 0.73 %
  low on a curve that ends at 2.7 vl (Imax taken as the half swing between the sweep's
  ends); Gm falling with the code fitted to agm = -0.95 and written out, outside the
  model's range; "1e999" read as a number (an infinity); a parameters file without its
  model cards compared without complaint.
- Fix: the tanh is fitted by least squares over the whole curve (vl by golden section,
  Imax linear) and must be tanh-shaped (rms residual at most 5 % of Imax); the fitted
  exponents must lie in the model's ranges; a figure must be a finite decimal number;
  compare needs every parameter line; the curve and step files' sweep columns must
  agree and in1 must step at 100 ns. The four tests that had failed pass; 104 of 104.

## f0 and Q were read at the -90 degree crossing, not at the pole pair
- Seen: the trim and ac benches read f0 where the phase of out/in1 crosses -90 degrees
  and Q as |H| there over |H(10 kHz)|: 20.75 MHz and 0.710 at tt, mid code (signoff run
  at 0a5da23, extracted core). A fit of the same sweeps to a second-order lowpass with a
  pure delay gave the pole pair at 23.95 MHz, Q 0.625, with 1.37 ns of delay; the -3 dB
  frequency, 20.86 MHz, agreed with the old reading, so the response looked right.
- Cause: poles and zeros far above the pair (DRV's lag, the in1 to z2 feedthrough
  through OTA1's pair, the mirrors' poles) delay the response by about 1.4 ns, about
  10 degrees at 20 MHz. A Q = 0.62 pair's phase falls about 92 degrees per neper at f0,
  so the crossing sat about 16 % below the pair, and |H| there read Q about 14 % high.
- Fix: f0 and Q are the fitted pole pair (tools/pole.tcl: K exp(-s tau) / (s^2/w0^2 +
  s/(Q w0) + 1), least squares on the complex response up to 1.5 times the -3 dB
  frequency), used by trim, ac and the model bench; the -3 dB frequency and the -90
  degree crossing are printed beside it. The design was re-centred on the pair (the
  entries below).

## The model's pole pair read 1.5 to 2.4 % low
- Seen: once f0 and Q became the fitted pole pair, `signoff sim signoff/copal.toml model
  --samples 0` gave the model's f0 1.55 to 2.41 % below the transistors' at tt, ss_hot,
  ff_cold and ss_cold (-1.88 % at tt, code 8) and its Q up to 0.8 % high, although the -90
  degree crossing had agreed within 0.45 % at tt.
- Cause: two terms, found at tt by holding z1 and z2 in both filters and solving the free
  filter from the held responses, one model response at a time swapped for the
  transistors'. The OTAs' excess phase was one pole: OTA1's Gm keeps 0.9995, 0.982 and
  0.923 of its magnitude at 20, 100 and 200 MHz while its phase falls to -3.95, -19.6 and
  -39.5 degrees, where a pole with the same phase at 20 MHz keeps 0.998, 0.946 and 0.826,
  so the model's Gm inside both integrator loops fell off above f0. And z2's conductance
  in place falls from 2.68 uS at 100 kHz to 0.77 uS at 20 MHz (z1's from 1.82 to 1.54 uS)
  as the buffers' outputs lag the gates they bootstrap, which the model's constant go
  missed.
- Fix: the excess phase is a second-order Bessel section, a delay td fitted to the same
  phase, which stays within 0.4 % and 0.5 degrees of OTA1's Gm to 200 MHz. A capacitance
  cb from each capacitor node to its buffer's output is fitted from the node's real part
  at 100 kHz and 20 MHz. z2 is measured in place (w1 left to BUF1), and OTA2's Gm is taken
  off. At tt, code 8, the delay takes the error from -1.88 to -1.32 % and cb to -0.27 %.
  `make model-params` (the model bench at the five corners) then gives f0 within 0.27 %
  and Q within 0.44 % at tt, ss_hot, ff_cold and ss_cold. At ff_hot f0 stays 2.49 % low
  at code 8 (OTA2's Gm at code 0, entry above).

## A first-order all-pass for the delay crashed the cubic-law fault's step
- Seen: with the excess phase as a first-order all-pass, the model bench under
  tests/faults/model_cubic_gm.patch stopped at 124 ns of the step ("Timestep too small",
  node n.x1.nv2#x; `signoff sim signoff/copal.toml model --corner tt` on a patched copy),
  so model_step had no figure, and a crash is no catch.
- Cause: an all-pass passes the OTA's current through inverted at high frequency. Once
  the cubic law turned back, the loop ran away within nanoseconds to kilovolts.
- Fix: the second-order Bessel section, which falls off at high frequency. The patched
  model's step runs away with figures (step_err_pct 5.3e8 to 1.3e9 % at four corners, so
  the row fails; at ff_hot, where vl is 113 and 117 mV, the step settles within 0.11 %).
  f0 at tt reads -0.27 % against the all-pass's +0.15 %.

## The cascode follower did not track the cascodes
- Seen: headroom at ff_hot, code 0, crest: OTA2's pair at -4.4 mV, while the same
  pair's Vds reached 0.32 V at ss_cold, code 15 (make headroom and a probe deck,
  schematic).
- Cause: the pair's Vds is Vsg(XF) - Vgs(cascode). XF is an lvt PMOS whose |Vth| runs
  from 0.22 V (ff_hot) to 0.65 V (ss_cold), against 0.55 to 0.69 V for the lvt NMOS
  cascodes, and its Vsg (strong inversion, fed by one tail unit) also fell faster with
  the code than the cascodes' Vgs.
- Fix: an lvt NMOS diode XN (W 0.42, L 3) from the cascode gate vc to the common
  source, fed by XB3. Its Vgs follows the cascodes' over process, temperature and code:
  the pairs keep at least 94 mV and the cascodes 104 mV at every corner, crossing and
  code (make headroom). XN returns its unit into the common source, so each pair
  carries nt - 1 units. At W 1, XB3 came within 45 mV of triode at the ss_hot crest at
  code 15, so XB2 and XB3 went to W 2 (125 mV).
- Cost: with equal pair currents, THD at ss_hot code 0 read 1.6 dB worse than with XF
  (thd deck, schematic); 0.7 dB of it went when XN's body was tied to its source in a
  trial deck, so XN's body effect, which makes the pair's Vds rise with the common
  mode, is part of it, and the tail unit XN returns is the rest.

## The tails near triode at the ss_cold trough
- Seen: headroom at the ss_cold trough: OTA2's tail at 10.7 mV (code 15), BUF1's and
  DRV's tails at 27.4 and 30.4 mV (make headroom, schematic).
- Cause: the 0.75 V trough less the pair's Vgs leaves about 0.1 V for the tail; the lvt
  pair at L 0.15 has Vth ~0.72 V there, and the W 8 buffer unit has Vdsat 86 mV at 10 uA.
- Fix: OTA pairs at L 0.2 (the lvt Vth falls with L: at 10 uA a device, Vgs 31 mV
  lower at ss_cold, 19 mV at tt),
  OTA2's pair 48 um wide so both pairs run at one current density; buffer tails of W 16
  units (Vdsat 67 mV) with the vbb diode's unit to match; BUF1's pair W 56 and DRV's
  W 160. Least margin now 53.0 mV (OTA1's tail, ss_cold trough, code 15; make headroom).
- Cost: with the L 0.2 pairs f0 spreads 1.82x between ss_hot and ff_cold at code 8
  (1.72x at L 0.15), which leaves the trim about 2 % each way (below). The wider DRV
  pair loads z2: f0 -1.3 % and Q +0.011 at tt against W 120.
- The W 16 unit put vbb ~40 mV lower, and the rel ramp's device XMR (W 0.42, on vbb)
  carried half its current: rel came 448 ns after enable and out settled in 0.46 us
  (enable, tt). XMR at W 1 gives 306 ns and 0.32 us.

## Larger OTA tail units made HD2 at low codes
- Seen: thd at ss_hot, code 0 (thd deck, schematic): -45.8 dBc with W 4 L 2 tail
  units, -44.6 with W 6 L 3 and -43.6 with W 8 L 4 at the same W/L; ideal current
  sources in place of both tails gave -49.8 dBc (HD2 -51.6).
- Cause: both OTAs' common sources carry the signal as common mode; the tail's drain
  capacitance and its Cgd onto the shared vbt line turn that into tail current at
  2 MHz, review R6's mechanism on a smaller scale. A larger unit has more of both.
- Fix: W 4 L 2 units kept. thd_codes at ss_hot code 0 is -45.7 dBc against the aim of
  -48: f0 at code 0 falls to 9.5 MHz there with the re-centring, and the first cut's
  circuit with its tail line scaled to 9.8 MHz at code 0 gives -45.6 dBc.

## out/in1 lagged 1.4 ns beyond its pole pair
- Seen: the pole fit of the trim sweeps at tt, code 8: tau 1.40 ns (schematic, new OTAs,
  before the fix).
- Cause: OTA1's pair Cgs carries in1 through the common source into z2, a zero pair in
  the right half plane; DRV's lag adds 2.6 deg at 20 MHz.
- Fix: XCD, ~100 fF from in1 to z1: its zero takes 0.58 ns back, tau 0.72..0.94 ns over
  the corners at code 8 and within 0.15 ns over the codes. DRV's lag stays: 44 tail units
  in place of 34 took it to 2.1 deg for 0.18 mW, not spent.

## Q and f0 re-centred on the pole pair
- Seen: the pole fit of the trim sweeps (schematic, 9 : 15, XF): Q 0.608 at tt, code 8
  (0.599..0.621 over the corners), f0 25.9 MHz at code 8, and ff_cold trimmed to code 0.
- Fix: Q goes as the square root of the pair currents' ratio, (nt1 - 1) / (nt2 - 1) with
  XN; f0 as the root of their product times the unit current, 19 Iu / D with a vbt
  diode of D units. 13 : 16 with D = 7 gave Q 0.683..0.715 and f0 16.7 (ss_hot) to 30.3
  MHz (ff_cold) at code 8; 14 : 17 with D = 8 put ss_hot at 15.7 MHz, at the trim's
  edge; 11 : 13 with D = 6 gives Q 0.696..0.728 at code 8 and the trimmed codes 2
  (ff_cold) to 13 (ss_hot). With N0 = 11 the codes 2..13 span 1.89x, against the
  corners' 1.82x: were f0 1.8 % lower, ss_hot would pick code 14, and were it 2.8 %
  higher, ff_cold would pick code 1.

## The model fit stopped on OTA1's Gm leading at 20 MHz
- Seen: on the re-centred schematic the model bench stopped in the fit with "OTA1 Gm at
  code 0: phase 0.73 deg leads" (`signoff sim signoff/copal.toml model --corner tt
  --samples 0 --schematic`).
- Cause: XCD adds j w Cd, 12.9 uS at 20 MHz, to the current that in1 drives into the
  held z1. At code 0 that is more than OTA1's own lag there (11.4 uS).
- Fix: the bench holds in1 as well and reads what reaches in1 as z1 moves, with w1 and
  z2 held. That gives 102.4 fF at tt (88.7 to 117.3 fF over the corners), the same
  within 0.2 % at codes 0, 8 and 15 and at 0.1 and 20 MHz. Its current comes off OTA1's
  figure before the delay is fitted, and the model carries it as CF1 from in1 to z1.
  The five corners then gave f0 within 0.43 % and Q within 0.99 % (schematic).

## The z1 - z2 coupling read below zero
- Seen: before the re-centring the model bench had stopped on the schematic with a
  negative z1 - z2 coupling cx. On the re-centred schematic cx reads -1.07 to -1.56 fF
  at 20 MHz over the five corners (code 8), and +0.17 fF at 100 kHz (tt).
- Cause: it is no capacitance. z1 moves BUF1's common source, whose tail's Cgd moves
  the buffers' shared tail line vbb, and DRV carries that into z2. With vbb held by 1 F
  in a copy of the bench's deck at tt, cx read +0.27 to +0.39 fF at codes 0, 8 and 15.
- Fix: a floating capacitance between -0.5 % of C2 (-4.4 to -5.6 fF over the corners)
  and zero is fitted as zero, and the nodes' capacitances to ground keep what was read.
  At tt the model with cx = 0 in place of -1.2 fF moved f0 and Q by less than 0.01 %
  at codes 0, 8 and 15. Below that floor the fit stops, because a wrong sign or figure
  reads far below it: with tt's figures, BUF1's phase with its sign swapped gives
  -83 fF, OTA2's -174 fF, and OTA2's Gm taken at 100 kHz -87 fF. The hold current's sign
  swapped gives +256 fF, which leaves z2 a negative capacitance, so the fit stops there.

## The model's Q read up to 1 % high
- Seen: with CF1 in the model the five corners gave its Q +0.30 to +0.99 % above the
  transistors', worst at code 15 at every corner, and its f0 0.12 to 0.43 % low
  (schematic).
- Cause: found at tt by holding in1, z1 and z2 in both filters, solving the free filter
  from the held responses from 0.1 MHz to 1 GHz, and putting one transistor response at
  a time in the model's place (scratch decks). At code 15 DRV's gain was worth 0.29
  points of Q: it sags 0.18 % between 1 and 20 MHz, because vbb follows DRV's common
  source through its tail's Cgd (2.6 to 3.2 % of z2 from 10 MHz up, with a pole near
  7 MHz). The in1 - z2 branch was worth 0.15 points: it has a real part of 0.29 to
  0.43 uS at 20 MHz over the codes, growing as f^2, which a plain capacitor lacks.
  OTA1's n input, which lags a little less than its p input, was worth 0.18 points, and
  z1's path into out through vbb 0.07.
- Fix: each buffer's gain has a doublet (sag, tsag), fitted with its pole from the gain
  at 0.1, 5 and 20 MHz. DRV's sags 0.21 to 0.27 % above 5.7 to 7.7 MHz over the
  corners, and BUF1's does not sag. The in1 - z2 branch is cf2 behind rf2 (31.6 to
  52.6 kohm). The five corners then gave f0 within 0.33 % and Q within 0.49 %
  (schematic). OTA1's two inputs still share one Gm.

## A subcircuit parameter named ln
- Seen: every ngspice run of a trial OTA stopped with "Formula() error".
- Cause: ln is ngspice's natural logarithm; a parameter of that name broke each
  expression in the subcircuit.
- Fix: the parameter renamed.

## OTA1's pair did not fit the drawing's grid
- Seen: a reading of the re-centred copal_ota: OTA1's pair, W 40 in 6 fingers, is
  6.667 um a finger, which Magic's generator cannot draw on the 5 nm grid, so the
  drawing could not match the schematic exactly.
- Fix: both pairs in 8 fingers (W and L unchanged, ad/as/pd/ps for 8 fingers):
  5 um a finger in OTA1 and 6 um in OTA2. Both OTAs keep one plan, and OTA2's row is
  1 um taller. Magic's extraction of copal_otas matched the two OTAs' netlists in
  Netgen.

## XCD too near the w1 riser's via
- Seen: Magic's DRC of the redrawn core: capm.11 (MiM cap spacing to unrelated
  metal3 < 1.34 um), XCD 0.8 um above the metal3 pad where the clamps' w1 riser
  meets its track.
- Fix: XCD 0.7 um higher, 1.5 um from the pad.

## The drawn core put f0 7 % low, Q 0.025 high and the trim at its ends
- Seen: the core drawn at 11 : 13 with the schematic's bias (trim at the five corners,
  `signoff sim signoff/copal.toml trim --samples 0`, extracted core): f0 at code 8 7 to 9 %
  below the schematic's (19.39 against 20.95 MHz at tt), Q at code 8 0.717 (ss_hot) to
  0.755 (ff_cold), and ss_hot trimmed to code 15 with f0 at 19.81 MHz; the corners'
  spread at code 8 grew from 1.82x to 1.85x.
- Cause: the drawing's wiring adds capacitance on z1 and z2 (about 1 pF of wiring in the
  whole core), more on z2 in proportion, which raises Q; and with N0 = 11 the codes 2..13
  span about 1.9x, which left the trim about 2 % each way on the schematic.
- Fix: tails 11 : 14 (drawn again, 27 units in one array), which takes Q down by the
  square root of 12 / 13; N0 = 10 fixed DAC units, so the codes 2..13 span about 2.0x;
  the bias block's PMOS turnaround as unit instances, 10 into the vbt diode for 9 in the
  diode, which lifts the tail line by 11 % and centres f0. The signoff run at 527317f:
  Q 0.690 (ss_hot) .. 0.727 (ff_cold) at mid code, trimmed codes 2 (ff_cold) .. 13
  (ss_hot), f0 19.46 .. 20.26 MHz; each end of the trim keeps about 3.5 % of room (ff_cold
  would pick code 1 were f0 3.8 % higher, ss_hot code 14 were it 3.3 % lower).

## THD at code 0 short of the -48 dBc aim
- Seen: thd_codes at code 0 (signoff run at 527317f, extracted core): -46.0 dBc at tt,
  -43.0 at ss_hot, -45.1 at ss_cold, -46.3 at ff_hot, -49.5 at ff_cold; HD2 leads (-43.5
  dBc at ss_hot). The row's limit, -40 dBc, is met; the aim set when the cascode bias was
  mended was -48.
- Cause: the common-source swing modulates the tail current (entry on larger tail units
  above), and the loop holds the OTAs' input error less tightly as f0 falls toward the
  2 MHz tone. With N0 = 10 and the tail line centred on the drawn core, code 0 at ss_hot
  sits at 9.1 MHz (10.7 MHz before the re-centring), so its HD2 rose by about 2 dB.
- Fix: none kept. A 5 pF capacitor on vbt (a trial on the bias schematic) gained 0.45 dB;
  larger tail units lose (entry above); N0 = 11 would give back part of it but leaves the
  trim only about 1.5 % of room at each end. Code 0 serves only a part that runs fast:
  at each corner's trimmed code THD is -51.0 dBc or better (thd with `--at code=N`, signoff
  sim, extracted: -53.8 at tt code 7, -53.9 at ss_hot code 13, -52.3 at ff_cold code 2,
  -51.0 at ss_cold code 6, -54.5 at ff_hot code 7).

## Risks seen while the first cut's blocks were built (superseded where the entries above say so)
From the block characterisation decks, schematic:
- BUF1 and DRV have DC gain ~0.97 (single-stage, loop gain ~33 dB): the filter's
  DC gain is -0.31 dB (ac, tt).
- BUF1 alone gives THD -40.6 dBc at ss_cold (2 MHz, 200 mVpp): no margin to the
  thd row's -40 dBc at that corner.
- The OTA mirror pole falls to 243 MHz at code 0, ff_hot; OTA2's output
  cascode XC2 is near the edge of saturation at ss_hot.
- Gm code ratio (code 15 / code 0) is 2.24 against the ideal 2.36; Gm moves
  about +/-15 % over temperature (gm/Id ~ 1/T in weak inversion).
- vbb under mismatch: one of 6 seeds 9.5 % low (the 4-unit sink and 3-unit
  PMOS diode in copal_bias dominate).
