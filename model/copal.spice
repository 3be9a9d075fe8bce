* =============================================================================
* copal.spice
* Behavioural COPAL macro on the Verilog-A models
* =============================================================================
* Load both OSDI files and one parameter file from model/params/ first.
.subckt copal_model vdd vss in1 in2 in3 out iref code3 code2 code1 code0 pd
* bias and both VDBAs
* VDBA2 has no input capacitance at w1, because BUF1's pole was fitted with w1
* loaded in place.
NBIAS vdd vss iref code3 code2 code1 code0 pd ib en copal_bias_fit
NV1 in1 z2 z1 w1 in1 ib en vss copal_vdba1_fit
NV2 w1 z2 z2 out in1 ib en vss copal_vdba2_fit
* filter capacitors
C1 z1 in2 {copal_c1}
C2 z2 in3 {copal_c2}
* floating branches
* in1 reaches z2 through OTA1's common source, so that branch has a resistance.
CX z1 z2 {copal_cx}
CF1 in1 z1 {copal_cf1}
CF2 in1 nf2 {copal_cf2}
RF2 nf2 z2 {copal_rf2}
.ends copal_model
