* copal_model -- COPAL's behavioural macro: the same ports as the transistor macro
* (cells/copal.spice), for chip-level simulation with ngspice and OpenVAF (OSDI).
*   vdd vss in1 in2 in3 out iref code3 code2 code1 code0 pd
* Two VDBAs (model/copal_vdba.va), the two filter capacitors and the bias's code law and
* enable (model/copal_bias.va). VDBA1: OTA1 in1 - z2 -> z1, BUF1 z1 -> w1; VDBA2: OTA2
* w1 - z2 -> z2, DRV z2 -> out; in power-down both hold their nodes at in1.
* The parameters come from the model bench's fit at one corner (tools/model_fit.tcl fit ->
* copal_params.spice: .param copal_c1, copal_c2, copal_cx, copal_cf1, copal_cf2, copal_rf2
* and the .model cards copal_bias_fit, copal_vdba1_fit, copal_vdba2_fit); include that
* file beside this one. Load the OSDI files first (`make model` ->
* build/model/copal_vdba.osdi, copal_bias.osdi).
* VDBA2's input capacitance at w1 is zero: BUF1's pole, fitted with w1 loaded in place,
* holds it; OTA1's and OTA2's inputs at z2 are in z2's node capacitance.
.subckt copal_model vdd vss in1 in2 in3 out iref code3 code2 code1 code0 pd
NBIAS vdd vss iref code3 code2 code1 code0 pd ib en copal_bias_fit
NV1 in1 z2 z1 w1 in1 ib en vss copal_vdba1_fit
NV2 w1 z2 z2 out in1 ib en vss copal_vdba2_fit
C1 z1 in2 {copal_c1}
C2 z2 in3 {copal_c2}
* floating capacitances: z1 - z2 (wiring), in1 - z1 (the feed-forward capacitor and
* wiring) and in1 - z2 (OTA1's pair through its common source, so behind a resistance)
CX z1 z2 {copal_cx}
CF1 in1 z1 {copal_cf1}
CF2 in1 nf2 {copal_cf2}
RF2 nf2 z2 {copal_rf2}
.ends copal_model
