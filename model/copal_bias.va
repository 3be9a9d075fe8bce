// ============================================================================
// copal_bias.va
// Behavioural model of the bias block
// ============================================================================
`include "constants.vams"
`include "disciplines.vams"

module copal_bias(vdd, vss, iref, code3, code2, code1, code0, pd, ib, en);
  inout vdd, vss, iref, code3, code2, code1, code0, pd, ib, en;
  electrical vdd, vss, iref, code3, code2, code1, code0, pd, ib, en;

  // -- Parameters ------------------------------------------------------------
  parameter real n0    = 10.0  from (0:inf);  // fixed DAC units
  parameter real iref0 = 10e-6 from (0:inf);  // fitted reference current (A)
  parameter real rpin  = 64e3  from (0:inf);  // iref pin, V / I (ohm)
  parameter real vsw   = 0.05  from (0:inf);  // pins' threshold width (V)
  parameter real idd   = 0.0   from [0:inf);  // supply current, enabled (A)

  real half, b3, b2, b1, b0, code, e, iin;

  analog begin
    // Smooth thresholds at vdd / 2, because OpenVAF models continuous time
    // only and a transition() would compile and be wrong.
    half = V(vdd, vss) / 2.0;
    b3 = 0.5 * (1.0 + tanh((V(code3, vss) - half) / vsw));
    b2 = 0.5 * (1.0 + tanh((V(code2, vss) - half) / vsw));
    b1 = 0.5 * (1.0 + tanh((V(code1, vss) - half) / vsw));
    b0 = 0.5 * (1.0 + tanh((V(code0, vss) - half) / vsw));
    code = 8.0 * b3 + 4.0 * b2 + 2.0 * b1 + b0;
    // enable, high while pd is low
    e = 0.5 * (1.0 + tanh((half - V(pd, vss)) / vsw));
    // reference pin current
    iin = V(iref, vss) / rpin;

    // pin, tail line r (against code 8 at iref0), enable, supply
    I(iref, vss) <+ iin;
    V(ib, vss) <+ (iin / iref0) * (n0 + code) / (n0 + 8.0);
    V(en, vss) <+ e;
    I(vdd, vss) <+ e * idd;
  end
endmodule
