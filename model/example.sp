COPAL model example -- out/in1 of the behavioural macro at mid code, tt parameters
* =============================================================================
* example.sp
* Behavioural macro's response at code 8, tt
* =============================================================================
* Paths are relative to the project's root, so run it there after make model.

* OSDI models, loaded before the netlist is parsed
.control
pre_osdi build/model/copal_vdba.osdi
pre_osdi build/model/copal_bias.osdi
.endc

* tt corner and its fitted parameters
.temp 27
.param vdd=1.8
.include model/params/tt.spice
.include model/copal.spice

* macro in the characterisation fixture
X1 vdd 0 in1 0 0 out iref c3 c2 c1 c0 pd copal_model
Vdd vdd 0 {vdd}
Vsig src 0 dc {vdd/2} ac 1
Rsrc src in1 50
Cload out 0 1p
Iref vdd iref 10u
* 10 Mohm beside the reference source, as in the fixture of the fit
Rref vdd iref 10Meg
* code 8, enabled
Vc3 c3 0 {vdd}
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vpd pd 0 0

.control
* out/in1 for tools/pole.tcl
ac dec 100 1e4 1e9
let h = v(out)/v(in1)
wrdata build/example_h.dat h
quit
.endc
.end
