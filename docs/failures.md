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

## A -27 dB feedthrough floor from 120 to 250 MHz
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

## THD at ss_cold misses by 0.3 dB (open)
- Seen: signoff run: thd -39.71 dBc at ss_cold against at most -40 dBc
  (-44.3 at tt, -41.1 at ss_hot, -47.8 at ff_cold, -46.0 at ff_hot).
- Likely cause, not yet shown by a run of the whole filter: the buffers at
  1.7 V and -40 C. BUF1 alone gave -40.6 dBc and DRV alone -44.4 dBc there in
  their block decks; the least tail Vds in the thd run is 0.117 V at ss_cold.
- Fix: not yet; corner tuning comes next. On signoff/pending.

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

## Risks seen while the blocks were built (not failures yet; the corner runs judge them)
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
