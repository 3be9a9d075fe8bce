COPAL model example -- out/in1 of the behavioural macro at mid code, tt parameters
* Run from the project's root after `make model` (and `make model-params` for other
* corners): ngspice -b model/example.sp, then tclsh tools/pole.tcl build/example_h.dat
* The fixture is the characterisation's: 50 ohm source, 1 pF load, 10 uA into iref.
.control
pre_osdi build/model/copal_vdba.osdi
pre_osdi build/model/copal_bias.osdi
.endc
.temp 27
.param vdd=1.8
.include model/params/tt.spice
.include model/copal.spice
X1 vdd 0 in1 0 0 out iref c3 c2 c1 c0 pd copal_model
Vdd vdd 0 {vdd}
Vsig src 0 dc {vdd/2} ac 1
Rsrc src in1 50
Cload out 0 1p
Iref vdd iref 10u
* the fixture's 10 Mohm beside the reference source (its fit has the pin current with it)
Rref vdd iref 10Meg
* code 8 (1000), enabled
Vc3 c3 0 {vdd}
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vpd pd 0 0
.control
* the response for the pole-pair fit: tclsh tools/pole.tcl build/example_h.dat
ac dec 100 1e4 1e9
let h = v(out)/v(in1)
wrdata build/example_h.dat h
quit
.endc
.end
