// copal_bias -- behavioural model of COPAL's bias block: the reference pin, the
// 4-bit binary DAC's code law and the power-down pin. Continuous-time only
// (OpenVAF): the code and pd pins are read through smooth tanh thresholds.
//
// Ports: vdd, vss   supply (the macro's supply current idd, on while enabled)
//        iref       the reference pin: a sink of rpin ohm to vss (the transistors' pin
//                   sits at about 0.64 V with 10 uA)
//        code3..0   trim code pins, CMOS levels (threshold vdd/2)
//        pd         power-down pin, 1 = off
//        ib         tail line out: V(ib) = r = (I(iref) / iref0) (n0 + code) / (n0 + 8)
//        en         enable out, 0 .. 1 V: 0.5 (1 + tanh((vdd/2 - V(pd)) / vsw))
// The OTA tails carry Iu (n0 + code), Iu in proportion to the reference current:
// r is that current relative to code 8 with iref0 into the pin.
`include "constants.vams"
`include "disciplines.vams"

module copal_bias(vdd, vss, iref, code3, code2, code1, code0, pd, ib, en);
  inout vdd, vss, iref, code3, code2, code1, code0, pd, ib, en;
  electrical vdd, vss, iref, code3, code2, code1, code0, pd, ib, en;

  parameter real n0 = 10.0 from (0:inf);       // fixed DAC units
  parameter real iref0 = 10e-6 from (0:inf);   // reference current of the fit (A)
  parameter real rpin = 64e3 from (0:inf);     // iref pin: V / I (ohm)
  parameter real vsw = 0.05 from (0:inf);      // width of the pins' thresholds (V)
  parameter real idd = 0.0 from [0:inf);       // supply current while enabled (A)

  real half, b3, b2, b1, b0, code, e, iin;

  analog begin
    half = V(vdd, vss) / 2.0;
    b3 = 0.5 * (1.0 + tanh((V(code3, vss) - half) / vsw));
    b2 = 0.5 * (1.0 + tanh((V(code2, vss) - half) / vsw));
    b1 = 0.5 * (1.0 + tanh((V(code1, vss) - half) / vsw));
    b0 = 0.5 * (1.0 + tanh((V(code0, vss) - half) / vsw));
    code = 8.0 * b3 + 4.0 * b2 + 2.0 * b1 + b0;
    e = 0.5 * (1.0 + tanh((half - V(pd, vss)) / vsw));
    iin = V(iref, vss) / rpin;

    I(iref, vss) <+ iin;
    V(ib, vss) <+ (iin / iref0) * (n0 + code) / (n0 + 8.0);
    V(en, vss) <+ e;
    I(vdd, vss) <+ e * idd;
  end
endmodule
