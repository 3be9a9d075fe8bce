===================
COPAL design review
===================

1. Scope
========

Each finding below is a fault that a reviewer showed with a concrete case, worked
through the plan or the landed netlists before the design work it concerns. A
finding keeps its identifier for good: O, L and B for the plan's review (ordinary
operation, limits and mode changes, budgets), S for the second reading of the
plan, R for the reviews of the built design, and V for the review of the plan
beyond the specification.

Severity is one of three grades.

* Critical: a row of the specification fails, or a figure is read where it is not.
* Major: a row's margin, a check's coverage or a record is at risk.
* Minor: documentation or wording.

Run names the test or run that covers the finding. `signoff run` means the
whole ``signoff run signoff/copal.toml`` (five corners, 30 fixed-seed mismatch
samples at tt) on the extracted core, and `make headroom`, `make crossings` and
`make records` are the records kept outside CI.

2. Review of the plan
=====================

The plan's review worked cases by hand at the worst corner, before any circuit
was drawn. The table lists its findings with the fixes that the design carries.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - O1
     - A standard-Vt buffer pair leaves its tail in triode at the 0.75 V trough at 1.7 V and -40 C.
     - Critical
     - Every pair is lvt and every tail standard-Vt, with its margin read as Vds - Vdsat.
     - `make headroom`, and thd, func and ac at every corner in `signoff run`.
   * - O2
     - The driver's lag and the node parasitics put the measured Q near 0.86 at tt.
     - Critical
     - Q is centred by the ratio of the two OTA tails, drawn as unit fingers on one line.
     - ac (row q) at every corner in `signoff run`.
   * - O3
     - A weak-inversion PMOS mirror load mismatches by about 17 % and breaks Q in the mismatch run.
     - Critical
     - The mirror loads run in strong inversion, and pairs and tails are sized from Pelgrom's law.
     - ac in the mismatch run (row q_mismatch).
   * - O4
     - The buffer loops cannot be broken once the core is one drawn cell.
     - Major
     - The core brings w1, fb1, out and fb2 out as separate ports, so the stb bench breaks each loop outside the cell.
     - stb (row buffer_pm) on the extracted core in `signoff run`.
   * - O5
     - A model of ideal gm and buffers misses f0 by 10 to 13 %.
     - Critical
     - The model carries each node's capacitance and conductance, the floating branches, the excess phase and the buffers' gain, pole and output resistance, all fitted per corner.
     - model bench (row model_f0) at every corner in `signoff run`.
   * - L1
     - The driver's lag moves f0 enough that ss_hot cannot trim up to 19 MHz.
     - Critical
     - The driver is compensated by its load, and the picked code never sits at a range end.
     - trim at every corner in `signoff run`, printing the code and both end frequencies.
   * - L2
     - The buffer tails lose headroom at the low-supply corners.
     - Critical
     - As O1.
     - As O1.
   * - L3
     - A stacked cascode diode with a series switch starves the iref pin at 1.7 V.
     - Critical
     - The reference takes a low-voltage cascode with no series switch, and power-down grounds the gates.
     - The iref pin voltage printed by ac, and pd at every corner, in `signoff run`.
   * - L4
     - Clamps that open with the enable edge let the mirrors' charge kick out far from its level.
     - Major
     - A bias-current delay on a MOS capacitor opens the clamps only after the bias is up.
     - enable at every corner in `signoff run`.
   * - L5
     - A wrapped phase or a feedthrough floor gives a false -90 degree crossing.
     - Major
     - The measurement fits the pole pair to the complex response, so no crossing is searched.
     - ``make test`` (tests/pole.test and tests/trim.test with a third pole and a floor).
   * - B1
     - Q fails at typical before any mismatch, as O2 shows from the budget side.
     - Critical
     - As O2.
     - As O2, with f0 at mid code printed by ac.
   * - B2
     - The buffer pairs need weak inversion to keep their headroom, as O1 shows.
     - Critical
     - As O1.
     - As O1.
   * - B3
     - The model's f0 is about 13 % off, as O5 shows.
     - Critical
     - As O5.
     - As O5.
   * - B4
     - The trim range equals the corner spread, so one corner lands past a range end, and the stretch row needs a range of 3.4.
     - Critical
     - The pairs run at gm/Id of 24 or more with ten fixed DAC units, and the stretch row is out of reach with this DAC.
     - trim at every corner in `signoff run` and `make crossings`, with row f0_top_slow printed as a stretch.
   * - S1
     - The model's cubic gm law reverses its current above 116 mV, so a 200 mV step runs away.
     - Critical
     - The model uses a tanh law, which saturates at the tail current.
     - model bench (row model_step), and the planted fault tests/faults/model_cubic_gm.patch.
   * - S2
     - BUF1's stability probe crosses 0 dB near f0 on the biquad's own loop.
     - Major
     - The stb bench takes the least margin over every crossing and needs the buffer's own last crossing.
     - stb (rows buffer_pm and buf1_own_crossing) in `signoff run`.

3. Review of the first cut
==========================

The first cut's netlists were read and run at ss_cold. The table lists the
findings and the repairs that the design carries.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - THD at ss_cold is -39.7 dBc because the buffer pair and tail leave saturation at the crest and the trough.
     - Critical
     - The buffer mirrors moved to L 0.2 and the tails widened.
     - thd and thd_codes at every corner in `signoff run`, and `make headroom`.
   * - R2
     - The power-down clamps do not conduct at 1.7 V and -40 C.
     - Critical
     - The clamps have lvt halves, and both pd and enable start from operation through a 2 us slot.
     - pd and enable at every corner in `signoff run`, printing the clamp error.
   * - R3
     - The buffers carry 91.7 and 312.3 uA instead of 100 and 340.
     - Minor
     - The vbb diode is self-cascoded to sit at the tails' Vds.
     - `make headroom`, which prints each buffer's tail current.
   * - R4
     - Q moves with the code, and its centring leans on the node parasitics.
     - Major
     - Q is centred again on the extracted core, and the datasheet states the spread over code.
     - trim (Q at every code) and q and q_mismatch on the extracted core in `signoff run`.
   * - R5
     - A part trimmed at 27 C drifts about 15 % at -40 C with a constant reference.
     - Major
     - None in the circuit, because the specification trims at each corner; the datasheet states the drift and what a PTAT reference leaves of it (R17).
     - `make records` (doc/records.md).
   * - R6
     - The common-source capacitor modulates OTA1's tail, so THD at code 0 is -35.9 dBc.
     - Critical
     - The capacitor is gone, and a feed-forward capacitor from in1 to z1 takes back the feedthrough's lag.
     - thd_codes and func (rejection) at every corner in `signoff run`.

4. Review of the signed-off design
==================================

The signed-off single-ended design was read and run on a clean clone. R7 and R9
are mended in the documents and netlists, R8 and R11 in the design, and R10 by a
bench and a project row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R7
     - The README gives THD at code 0, tt as -52.0 dBc where the run gave -48.45 dBc.
     - Minor
     - Every table of figures in the README and the datasheet is written from the named run by tools/doc_tables.py.
     - ``make check``, which fails when a committed table differs from the run.
   * - R8
     - OTA2's pair leaves saturation at the ff_hot crest at code 0, which bends the model's code law.
     - Major
     - The cascode gate is an lvt NMOS diode on the common source, which holds the pair's Vds at every code.
     - `make headroom` at codes 0, 8 and 15, and thd_codes in `signoff run`.
   * - R9
     - copal_ota's tail comment gives the unit as W 2 where it is W 4.
     - Minor
     - The comment reads W 4 L 2.
     - Reading cells/copal_ota.spice.
   * - R10
     - Supply rejection is only 28 dB at 1 MHz, so 1 mV of ripple gives about 40 uV at out.
     - Major
     - A psrr bench reads out against a ripple on vdd at 100 kHz, 1 MHz and 10 MHz, and the project row psrr_1m holds 25 dB at 1 MHz. DRV's own rejection sets it, OTA1's mirror adds to it, and the design keeps 27.7 dB or more at every corner.
     - psrr at every corner in `signoff run`.
   * - R11
     - The dominant pole pair sits 16 to 20 % above the f0 read at the -90 degree crossing, and its Q is lower.
     - Critical
     - f0 and Q are the fitted pole pair, the trim aims at it, and the design is centred on it again.
     - trim and ac at every corner and in the mismatch run in `signoff run`, and ``make test`` (tests/pole.test).

5. Review of the plan beyond the specification
==============================================

The plan for the drawn macro, the biquad's other responses and the fully
differential version was reviewed by hand. Each fix is in the plan. V3 is built
with the modes bench, and the others wait for the differential version.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - V1
     - A pair that takes the whole differential input swing saturates, so THD is -12.8 dBc.
     - Critical
     - Open; each pair takes the inputs of one side, so it sees only the loop error.
     - thd and thd_codes on copal_fd at every corner (planned).
   * - V2
     - One common-mode amplifier cannot keep both common-mode loops stable.
     - Critical
     - Open; each loop gets its own steered share of the amplifier's current.
     - stb of each common-mode loop (row cmfb_pm) at every corner (planned).
   * - V3
     - The band-stop zero sits 4.2 % above f0, so the notch at the trimmed 20 MHz is only about -19 dB.
     - Major
     - The rows judge the notch's minimum and its frequency against the same run's fitted f0. The first run gave -21.9 dB at ff_cold, because the in1 path's lag was left over, so XCD went from 102 to about 180 fF, which puts the notch at -27.8 dB or deeper.
     - modes at every corner in `signoff run` (bs_notch, bs_notch_ratio).
   * - V4
     - BUF1 at 60 uA lags enough to move Q in the differential version.
     - Major
     - Open; BUF1 runs at about 80 uA a side and the tail ratio is fitted again.
     - q, q_mismatch and buffer_pm on copal_fd (planned).
   * - V5
     - An input common mode 50 mV off vcm takes 28 % of the pairs' gm.
     - Major
     - Open; the previous stage takes its common mode from vcm, and the datasheet states the tolerance.
     - Rows with in1's common mode 25 mV off vcm either way (planned).

6. Review of the pole-pair design
=================================

The design centred on its pole pair was run on a clean clone and at the kit's
skew corners. R14 to R16 are mended by checks that can fail, each with a planted
fault that it catches. R12 and R13 are open, and their fixes are planned. R17 is
mended in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R12
     - At the sf skew corner, 1.7 V and -40 C, BUF1's pair keeps 3.9 mV at the crest and THD at code 0 is -38.2 dBc.
     - Critical
     - Open; the buffers must keep 50 mV at every corner and crossing, skew corners included.
     - `make headroom` and `make crossings` at the skew crossings, codes 0, 8 and 15 (planned).
   * - R13
     - DRV takes 340 of about 530 uA for a lag that no longer moves f0 or Q.
     - Minor
     - Open; DRV is sized again for its remaining duties.
     - power at tt, and every row at the five corners and in the mismatch run (planned).
   * - R14
     - The model bench runs at its fit point, so a flipped temperature exponent passes unseen: with xt's sign flipped, model_f0 and model_step at tt read their clean figures to every digit.
     - Major
     - The model bench also runs both filters at codes 4 and 11, 40 K from the corner's temperature, and the project row model_f0_off holds their worst f0 error at 3 %. The clean model reads 0.06 to 0.49 % over the corners.
     - model at every corner in `signoff run`; the planted fault model_xt_sign fails model_f0_off at every corner (17.8 to 26.1 % on a patched copy); tests off-1 to off-14 in tests/model_fit.test.
   * - R15
     - The enable bench passes a filter with no gm, because it takes its final level from its own run: with both OTAs' tail gates on vss it read 0.125 us at tt, met.
     - Major
     - The enable bench takes its final level from an operating point of the enabled filter, and a wake bench carries the 2 MHz tone through a 1.5 us power-down slot and reads its gain from 1 us after the enable edge (project row wake_gain, -1 to +1 dB). The 56 to 87 mV dip of out while the clamps are still closed is explained in doc/failures.md (2.17) and left, because it moves neither row.
     - enable and wake at every corner in `signoff run`; the planted fault ota_tails_dead fails wake_gain at every corner (-27.6 to -51.8 dB on a patched copy).
   * - R16
     - Nothing reads the drawn matching, so a pair drawn out of its common-centroid order passes DRC, LVS and every row.
     - Major
     - tools/centroid.tcl reads device positions from Magic's flat extraction of each drawn leaf, sorts the devices into groups by model, size and terminal nets, and fails when a group's centroid lies more than one placement pitch from its partner's on either axis. ``make check`` runs it on copal_core and copal_bias. With a one-pitch bound, C2's two units moved into one row of the 3 x 2 array would sit 0.75 pitch off and pass; such a move also changes the bottom plates' nets, which LVS sees.
     - ``make centroid`` (15 groups within one pitch); tests/centroid.test; the planted fault buf_pair_aabb (BUF1's pair drawn AAABBBBA, which LVS matches) fails the check in signoff/core.toml's fault run.
   * - R17
     - The datasheet claimed 10 ns code-step settling and f0 held to -40 C by a PTAT reference; the drawn design takes tens of ns and reads 18.74 MHz.
     - Minor
     - Datasheet sections 3 and 9 mended.
     - records.toml ac_ptat, r_m40c_1v8; scratch code-step deck.
