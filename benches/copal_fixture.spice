* copal_fixture -- what every COPAL bench puts around the macro: supplies,
* the reference current's shunt, the pins through 1 kohm, the 50 ohm source
* and the 1 pF load. The deck that includes it sets .param code (0..15) first,
* instantiates the macro (X1 ... copal, or the two leaves in stb) on the nets
* named here, and defines three sources of its own:
*   Vsig src 0 ...      the signal behind the 50 ohm source impedance
*   Vpd  pds 0 ...      the pd pin's driver (0 or vdd, 0.2 ns edges)
*   Iref vref iref ...  the 10 uA reference current (off in power-down)
* vdd comes from the corner (signoff sets .param vdd). iref has its own supply
* vref, so I(Vdd) is the macro's supply current with iref excluded.
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
* 10 Mohm beside the reference current source: its finite output resistance
Rref vref iref 10Meg
* input through 50 ohm; in2 and in3 at vss for the lowpass
Rsrc src in1 50
* load: the next stage, 1 pF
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
Rpd pds pd 1k
