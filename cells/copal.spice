* copal -- the COPAL macro: a power-gated, tunable second-order gm-C lowpass,
* f0 = 20 MHz at Q = 0.707 after trim.
*
* Ports: vdd vss in1 in2 in3 out iref code3 code2 code1 code0 pd
*   in1          lowpass input, VCM = vdd/2 +/-100 mV
*   in2, in3     bottom plates of C1, C2 (vss for the lowpass)
*   out          output, into 1 pF; held at in1 in power-down
*   iref         10 uA pushed in from outside; off in power-down
*   code3..code0 binary trim code (code 8 is mid code)
*   pd           1 = power-down
*
* The parent holds no devices: copal_bias and copal_core, with each buffer's
* feedback input tied to its output (fb1 = w1, fb2 = out). The leaves are
* supplied by the flow (signoff lists them as cells); a bench .includes this file.
.subckt copal vdd vss in1 in2 in3 out iref code3 code2 code1 code0 pd
XBIAS vdd vss iref code3 code2 code1 code0 pd vbt vbb pdb rel copal_bias
XCORE vdd vss in1 in2 in3 out out w1 w1 vbt vbb pdb rel copal_core
.ends copal
