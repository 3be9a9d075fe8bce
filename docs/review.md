# COPAL review table

Every design-review finding, the test or run that covers it now, and its state:
the plan's review (O: ordinary operation, L: limits, errors and mode changes,
B: budgets), a second reading of the plan (cases 1 and 2), and the review of the
first cut (R1-R6). The findings' own texts are in the plan's design review; this
table is the project's. Figures name their run: "signoff run" is the whole
`signoff run signoff/copal.toml` of `make check` (five corners, the 30-sample
fixed-seed mismatch run at tt), "schematic" or "extracted" says which netlist of
copal_core it simulated (copal_bias is a schematic in both).

FIGURES_TABLE

## Second reading of the plan

A second reading of the plan and the specification raised two cases.

1. **The model's cubic gm law runs away.** The plan's law I = gm (vd - vd^3 / (3 Vl^2))
   has no limit: for a weak-inversion pair Vl = 2 n UT is about 67 mV at 27 C, so the
   current reverses sign above sqrt(3) Vl, about 116 mV, and a 200 mV step on in1
   (VCM - 100 mV to VCM + 100 mV, inside the port range) starts with vd = 200 mV,
   pushes z1 the wrong way and diverges; the model's only row compares small-signal
   f0 and would not see it. Rule for the model: I = gm Vl tanh(vd / Vl) en, which
   saturates at gm Vl (the pair's tail current, as the real pair does) and whose
   series gives the third-order compression gm vd^3 / (3 Vl^2) that the specification
   asks for; its bench must also step in1 by 200 mV and see the output settle. Not
   simulated: the model is not built yet (signoff/pending: model, model_tanh).
2. **BUF1's stability probe sees the biquad's loop.** BUF1 sits inside the biquad's
   main loop, so the loop broken between w1 and fb1 crosses 0 dB near f0 (the biquad
   loop's crossing) before the buffer's own crossing. benches/stb.sp takes the least
   margin over every 0 dB crossing up to 20 GHz, gives no figure when there is no
   downward crossing or the gain ends above 0 dB, and prints the last downward
   crossing, which the project's own row buf1_own_crossing holds above 100 MHz. The
   driver's loop (out to fb2) is outside both integrator loops and crosses once.
