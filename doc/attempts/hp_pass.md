# COPAL attempts at the high-pass row

## 1. The row

The row hp_pass holds the high-pass gain out/in3 at 100 MHz, mid code, between -2 and
+1 dB at every corner. It is missed at ff_hot only. Each attempt below was run with
`signoff sim signoff/copal.toml modes --corner C` on the extracted core, with the bias
block from its schematic.

## 2. Why the gain is low

At 100 MHz, five times f0, the high-pass has reached its pass band, and what is left is
a capacitive divider and DRV. The in3 pin drives z2 through C2, so the pass gain is
C2 / (C2 + Cz2) times DRV's gain. The split at tt reads -1.44 dB from in3 to z2 and
-0.40 dB from z2 to out (DRV's own error is -0.28 dB at 10 MHz). A divider of -1.44 dB
puts Cz2 near 190 fF against C2's 1.04 pF, where the plan assumed 85 fF. The model
bench reads z2's capacitance as 220 fF at tt (model/params/tt.spice, cz of OTA2). The
schematic alone reads -1.67 dB at ff_hot, so the drawn wiring costs a further 0.45 dB.
Of the extracted wiring on z2, the largest parts are 34.5 fF to vss (the dummy
capacitors around C2 and the vss rails), 12.2 fF to z1 and 7.4 fF to vdd.

## 3. Attempts

The following table lists each attempt with the worst figure it gave.

| Attempt | Change | hp_pass_db at ff_hot | Kept |
|---|---|---|---|
| 1 | none: the core as drawn, with XCD at 9.35 um | -2.124 | yes |
| 2 | z1's and z2's metal2 tracks narrowed from 0.8 to 0.4 um | -2.086 | yes |
| 3 | DRV's mirror at L 0.5 in place of 0.2 (scratch copy of the extracted netlist) | -2.096 | no |

Attempt 2 took 0.04 dB and also lifted the band-pass peak, so it stays in the core.
Attempt 3 showed that DRV's gain error does not come from its mirror's output
conductance, so a longer mirror only costs headroom.

## 4. What is left

The row needs about 0.09 dB more at ff_hot, that is about 13 fF less on z2 or a DRV
with a smaller gain error. Both belong to DRV's re-sizing (design review R13): DRV's
input pair (W 160, L 0.42) is the largest device on z2, and its size was set by a lag
that no longer moves f0. The row stays in signoff/pending until then, and is printed
with its figure at every run.
