* =============================================================================
* copal_fixture.spice
* Supplies, source, load and pins around the macro
* =============================================================================
* The including deck sets .param code first, instantiates the macro on these
* nets and defines Vsig (behind src), Vpd (on pds) and Iref (vref to iref).

* supplies; iref has its own, so I(Vdd) excludes it
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}

* finite output resistance of the reference source
Rref vref iref 10Meg

* 50 ohm source into in1
Rsrc src in1 50

* next stage
Cload out 0 1p

* trim code pins, CMOS levels through 1 kohm
Vc3 c3s 0 {vdd*floor(code/8)}
Vc2 c2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 c1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 c0s 0 {vdd*(code-2*floor(code/2))}
Rc3 c3s code3 1k
Rc2 c2s code2 1k
Rc1 c1s code1 1k
Rc0 c0s code0 1k

* pd pin through 1 kohm
Rpd pds pd 1k
