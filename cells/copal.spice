* =============================================================================
* copal.spice
* COPAL macro, bias block and filter core
* =============================================================================
* The flow supplies the two leaves; a bench includes this file. Each buffer's
* feedback input is tied to its output here (fb1 = w1, fb2 = out).
.subckt copal vdd vss in1 in2 in3 out iref code3 code2 code1 code0 pd
XBIAS vdd vss iref code3 code2 code1 code0 pd vbt vbb pdb rel copal_bias
XCORE vdd vss in1 in2 in3 out out w1 w1 vbt vbb pdb rel copal_core
.ends copal
