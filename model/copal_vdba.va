// ============================================================================
// copal_vdba.va
// Behavioural model of one VDBA
// ============================================================================
`include "constants.vams"
`include "disciplines.vams"

module copal_vdba(p, n, z, w, h, ib, en, vss);
  inout p, n, z, w, h, ib, en, vss;
  electrical p, n, z, w, h, ib, en, vss;
  electrical x, y, zd, zf;

  // -- Parameters ------------------------------------------------------------
  // OTA
  parameter real gm8    = 250e-6 from (0:inf);  // Gm at r = 1 and T = tfit (S)
  parameter real agm    = 1.0    from [0:2];    // its exponent against r
  parameter real xt     = 1.0    from [-3:3];   // its exponent against T
  parameter real tfit   = 300.15 from (0:inf);  // temperature of the fit (K)
  parameter real vl     = 0.07   from (0:inf);  // tanh scale (V)
  parameter real vos    = 0.0;                  // input offset (V)
  parameter real go8    = 1e-6   from [0:inf);  // conductance at z, r = 1 (S)
  parameter real ago    = 1.0    from [-2:3];   // its exponent against r
  parameter real vz0    = 0.9;                  // z at the operating point (V)
  parameter real cz     = 0.0    from [0:inf);  // parasitic C at z (F)
  parameter real td8    = 0.0    from [0:inf);  // phase delay, r = 1 (s)
  parameter real atd    = -1.0   from [-3:3];   // its exponent against r
  parameter real cb     = 0.0    from [0:inf);  // capacitance from z to w (F)
  parameter real cp     = 0.0    from [0:inf);  // input capacitance at p (F)
  // buffer
  parameter real a      = 1.0    from (0:2];    // gain
  parameter real vw0    = 0.9;                  // w at the operating point (V)
  parameter real rout   = 100.0  from (0:inf);  // output resistance (ohm)
  parameter real taub   = 0.0    from [0:inf);  // pole time constant (s)
  parameter real sag    = 0.0    from [0:0.1);  // gain sag above 1/(2 pi tsag)
  parameter real tsag   = 0.0    from [0:inf);  // its time constant (s)
  // power-down
  parameter real rclamp = 2.65e3 from (0:inf);  // clamp resistance (ohm)

  // V(x) = rsc i_z keeps the delayed current near a volt
  localparam real rsc = 1e4;

  real r, e, gm, go, td, vd, iota;

  analog begin
    // -- OTA -----------------------------------------------------------------
    // r is the tail current against code 8, e the enable
    r = max(V(ib, vss), 1e-3);
    e = min(max(V(en, vss), 0.0), 1.0);
    gm = gm8 * pow(r, agm) * pow($temperature / tfit, -xt);
    go = go8 * pow(r, ago);
    td = td8 * pow(r, atd);
    vd = V(p, n) - vos;
    // A tanh saturates at the tail current gm vl. A cubic law with the same
    // compression turns back above sqrt(3) vl and runs away on a large step.
    iota = gm * vl * tanh(vd / vl) * e;

    // The excess phase is a second-order Bessel delay rather than a pole,
    // because the transistors' Gm keeps its magnitude while its phase falls:
    //   i_z + td di_z/dt + (td^2 / 3) d2i_z/dt2 = i_ota,  i_z = V(x) / rsc
    I(x, vss) <+ (V(x, vss) + V(y, vss)) / rsc - iota;
    I(x, vss) <+ ddt(td / 3.0 * V(y, vss) / rsc);
    I(y, vss) <+ V(y, vss) - ddt(td * V(x, vss));
    I(z, vss) <+ -V(x, vss) / rsc;
    // loads at z and p
    I(z, vss) <+ go * (V(z, vss) - vz0);
    I(z, vss) <+ ddt(cz * V(z, vss));
    I(p, vss) <+ ddt(cp * V(p, vss));

    // -- Buffer --------------------------------------------------------------
    // doublet, V(zd) + tsag dV(zd)/dt = V(z) + tsag (1 - sag) dV(z)/dt
    I(zd, vss) <+ V(zd, vss) - V(z, vss);
    I(zd, vss) <+ ddt(tsag * V(zd, vss) - tsag * (1.0 - sag) * V(z, vss));
    // one pole, V(zf) + taub dV(zf)/dt = V(zd)
    I(zf, vss) <+ V(zf, vss) - V(zd, vss);
    I(zf, vss) <+ ddt(taub * V(zf, vss));
    // gain a about the operating point, output resistance rout
    I(w, vss) <+ e * (V(w, vss) - vw0 - a * (V(zf, vss) - vz0)) / rout;
    // input capacitance, bootstrapped by the buffer's own output
    I(z, w) <+ ddt(cb * V(z, w));

    // -- Power-down ----------------------------------------------------------
    // z and w clamped to h
    I(z, h) <+ (1.0 - e) * V(z, h) / rclamp;
    I(w, h) <+ (1.0 - e) * V(w, h) / rclamp;
  end
endmodule
