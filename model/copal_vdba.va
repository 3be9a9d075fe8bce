// copal_vdba -- behavioural model of one COPAL VDBA: a mirror-loaded OTA that
// feeds a capacitor node z, and the closed-loop unity-gain buffer that copies z
// to w. Continuous-time only (OpenVAF): no transition, timer, cross or absdelay.
//
// Ports: p, n  OTA inputs          z   OTA output (the capacitor node)
//        w     buffer output       h   level held in power-down (in1 in the macro)
//        ib    tail line of the bias model: V(ib) = r, the tail current relative to
//              its value at code 8 with 10 uA into iref (1.0 V = reference)
//        en    enable from the bias model, 0 .. 1 V (smooth)
//        vss   reference
//
// The OTA (its pair in weak to moderate inversion):
//   gm(r, T) = gm8 * r^agm * (T / tfit)^(-xt)
//   i_ota    = gm * vl * tanh((V(p) - V(n) - vos) / vl) * en
//   The tanh saturates at +/- gm vl (the tail current): its series gives the
//   third-order compression gm vd^3 / (3 vl^2), and unlike a cubic law it never
//   turns back (a cubic reverses sign above sqrt(3) vl and runs away on a step).
//   Excess phase (mirror, cascodes): the current reaches z through a second-order
//   Bessel section, a delay td up to well past f0,
//   i_z + td di_z/dt + (td^2 / 3) d2i_z/dt2 = i_ota, td = td8 * r^atd.
//   The transistors' Gm keeps its magnitude while its phase falls in proportion to
//   f (OTA1 at tt: within 0.4 % and 0.5 deg of this section to 200 MHz, where one
//   pole is 10 % and 5 deg off). One pole fitted to the same phase takes magnitude
//   off inside the integrator loops and pulls the pole pair down.
//   At z: output conductance go = go8 * r^ago about the operating point vz0, and
//   the node's capacitance cz besides the filter capacitor (wiring, gates, clamps).
//   At p: the input capacitance cp.
// The buffer:
//   V(zd) + tsag dV(zd)/dt = V(z) + tsag (1 - sag) dV(z)/dt
//                                                      (a doublet: the gain sags by sag
//                                                      above 1 / (2 pi tsag), as the
//                                                      buffers' shared tail line follows
//                                                      their common sources)
//   V(zf) + taub dV(zf)/dt = V(zd)                     (its one pole)
//   I(w) = en (V(w) - vw0 - a (V(zf) - vz0)) / rout    (gain a about the
//          operating point, output resistance rout)
//   I(z, w) = cb dV(z, w)/dt                           (the buffer's input
//          capacitance, bootstrapped by its own output: as w lags z, it takes
//          conductance off z, as the transistors' z nodes show at 20 MHz)
// Power-down: as en falls, the OTA's current and the buffer's drive go, and z and
// w are tied to h through rclamp (the macro's clamps).
`include "constants.vams"
`include "disciplines.vams"

module copal_vdba(p, n, z, w, h, ib, en, vss);
  inout p, n, z, w, h, ib, en, vss;
  electrical p, n, z, w, h, ib, en, vss;
  electrical x, y, zd, zf;

  parameter real gm8 = 250e-6 from (0:inf);   // OTA Gm at r = 1 and T = tfit (S)
  parameter real agm = 1.0 from [0:2];        // Gm against the tail current: exponent
  parameter real xt = 1.0 from [-3:3];        // Gm against temperature at fixed current
  parameter real tfit = 300.15 from (0:inf);  // temperature of the fit (K)
  parameter real vl = 0.07 from (0:inf);      // tanh scale: the tail current is gm vl (V)
  parameter real vos = 0.0;                   // input offset, p - n at balance (V)
  parameter real go8 = 1e-6 from [0:inf);     // output conductance at z, r = 1 (S)
  parameter real ago = 1.0 from [-2:3];       // its exponent against the tail current
  parameter real vz0 = 0.9;                   // z at the operating point (V)
  parameter real cz = 0.0 from [0:inf);       // capacitance at z besides the filter capacitor (F)
  parameter real td8 = 0.0 from [0:inf);      // excess-phase delay, r = 1 (s)
  parameter real atd = -1.0 from [-3:3];      // its exponent against the tail current
  parameter real cb = 0.0 from [0:inf);       // capacitance from z to the buffer output (F)
  parameter real cp = 0.0 from [0:inf);       // input capacitance at p (F)
  parameter real a = 1.0 from (0:2];          // buffer gain
  parameter real vw0 = 0.9;                   // w at the operating point (V)
  parameter real rout = 100.0 from (0:inf);   // buffer output resistance (ohm)
  parameter real taub = 0.0 from [0:inf);     // buffer pole time constant (s)
  parameter real sag = 0.0 from [0:0.1);      // buffer gain's sag above 1 / (2 pi tsag)
  parameter real tsag = 0.0 from [0:inf);     // its time constant (s)
  parameter real rclamp = 2.65e3 from (0:inf);// power-down clamp resistance (ohm)

  // internal scale: V(x) = rsc * i_z keeps the lagged current near a volt, and
  // V(y) = td dV(x)/dt
  localparam real rsc = 1e4;

  real r, e, gm, go, td, vd, iota;

  analog begin
    r = max(V(ib, vss), 1e-3);
    e = min(max(V(en, vss), 0.0), 1.0);
    gm = gm8 * pow(r, agm) * pow($temperature / tfit, -xt);
    go = go8 * pow(r, ago);
    td = td8 * pow(r, atd);
    vd = V(p, n) - vos;
    iota = gm * vl * tanh(vd / vl) * e;

    // the OTA through its delay section, i_z = V(x) / rsc
    I(x, vss) <+ (V(x, vss) + V(y, vss)) / rsc - iota;
    I(x, vss) <+ ddt(td / 3.0 * V(y, vss) / rsc);
    I(y, vss) <+ V(y, vss) - ddt(td * V(x, vss));
    I(z, vss) <+ -V(x, vss) / rsc;
    I(z, vss) <+ go * (V(z, vss) - vz0);
    I(z, vss) <+ ddt(cz * V(z, vss));
    I(p, vss) <+ ddt(cp * V(p, vss));

    // the buffer: a doublet, one pole, gain a, output resistance rout
    I(zd, vss) <+ V(zd, vss) - V(z, vss);
    I(zd, vss) <+ ddt(tsag * V(zd, vss) - tsag * (1.0 - sag) * V(z, vss));
    I(zf, vss) <+ V(zf, vss) - V(zd, vss);
    I(zf, vss) <+ ddt(taub * V(zf, vss));
    I(w, vss) <+ e * (V(w, vss) - vw0 - a * (V(zf, vss) - vz0)) / rout;
    I(z, w) <+ ddt(cb * V(z, w));

    // power-down clamps of z and w to h
    I(z, h) <+ (1.0 - e) * V(z, h) / rclamp;
    I(w, h) <+ (1.0 - e) * V(w, h) / rclamp;
  end
endmodule
