COPAL: cases from a second reading of the plan
==============================================

A second reading of the plan and the specification, by reading alone, raised
the cases below. Each entry says what held, what was run or not run, and where
the case now lives. The first round of review, with the test or run that
covers each finding, is tabled in ``docs/review.md``.

1. The model's cubic gm law runs away
-------------------------------------

Held for the plan. The plan's model law I = gm (vd - vd^3 / (3 Vl^2)) has no
limit: for a weak-inversion pair Vl = 2 n UT is about 67 mV at 27 C, so the
current reverses sign above sqrt(3) Vl, about 116 mV, and vd = +/-116 mV are
false zero-current points. A 200 mV step on in1 (VCM - 100 mV to VCM + 100 mV,
inside the port range) starts with vd = 200 mV, pushes z1 the wrong way and
diverges. The model's only row compares small-signal f0, so it would not see
this. Not simulated: the model is not built yet.

Rule for the model: I = gm Vl tanh(vd / Vl) en, which saturates at gm Vl (the
pair's tail current, as the real pair does) and whose series gives the
third-order compression gm vd^3 / (3 Vl^2) that the specification asks for.
Its bench must also step in1 by 200 mV and see the output settle. Both are
written into the pending rows ``model`` and ``model_tanh`` (signoff/pending).

2. BUF1's stability probe sees the biquad's loop
------------------------------------------------

Held for the plan, and shown by the stb run at tt (schematic): BUF1 sits inside
the biquad's main loop, so the loop broken between w1 and fb1 crosses 0 dB at
14.1 MHz (margin 71.5 degrees, the biquad loop's) before the buffer's own
crossing at 425 MHz (79 degrees). A bench reading the first crossing would
report the wrong loop. benches/stb.sp takes the least margin over every
0 dB crossing up to 20 GHz, gives no figure when there is no downward crossing
or the gain ends above 0 dB, and prints the last downward crossing, which the
project's own row ``buf1_own_crossing`` holds above 100 MHz. The driver's loop
(out to fb2) is outside both integrator loops and crosses once, at 340 MHz
(82.3 degrees).
