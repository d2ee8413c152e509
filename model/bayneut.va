// bayneut behavioural model
`include "disciplines.vams"
`include "constants.vams"

// One differential stage between its base pair (bp, bn) and collector pair (cp, cn).
// Voltages and currents are differential: v1 = V(bp, bn), and the branch current I(bp, bn)
// enters bp and leaves bn. Each Y entry is a conductance plus a capacitance, fitted at
// 79 GHz, and the forward one acts on the input voltage limited by tanh:
//   i1 = y11 v1 + y12 v2
//   i2 = y21 vlim tanh(v1 / vlim) + y22 v2
// idc is the stage's quiescent current from its collectors to gnd, half a side.
module bayneut_stage(bp, bn, cp, cn, gnd);
  inout bp, bn, cp, cn, gnd;
  electrical bp, bn, cp, cn, gnd;

  parameter real g11 = 0.0;
  parameter real c11 = 0.0;
  parameter real g12 = 0.0;
  parameter real c12 = 0.0;
  parameter real g21 = 0.0;
  parameter real c21 = 0.0;
  parameter real g22 = 0.0;
  parameter real c22 = 0.0;
  parameter real vlim = 1.0 from (0:inf);
  parameter real idc = 0.0 from [0:inf);

  real v1, v2, vlimited;

  analog begin
    v1 = V(bp, bn);
    v2 = V(cp, cn);

    // input admittance and reverse transfer
    I(bp, bn) <+ g11 * v1 + c11 * ddt(v1) + g12 * v2 + c12 * ddt(v2);

    // compressed transfer into the output admittance
    vlimited = vlim * tanh(v1 / vlim);
    I(cp, cn) <+ g21 * vlimited + c21 * ddt(vlimited) + g22 * v2 + c22 * ddt(v2);

    // quiescent current
    I(cp, gnd) <+ idc / 2;
    I(cn, gnd) <+ idc / 2;
  end
endmodule

// Linear differential two-port between the outer nodes of Lg (ip, in) and of Ld (op, on):
// the output stage's crossed Cneu branches and the detector's tap, fitted as the stage is.
module bayneut_bridge(ip, in, op, on);
  inout ip, in, op, on;
  electrical ip, in, op, on;

  parameter real g11 = 0.0;
  parameter real c11 = 0.0;
  parameter real g12 = 0.0;
  parameter real c12 = 0.0;
  parameter real g21 = 0.0;
  parameter real c21 = 0.0;
  parameter real g22 = 0.0;
  parameter real c22 = 0.0;

  real v1, v2;

  analog begin
    v1 = V(ip, in);
    v2 = V(op, on);
    I(ip, in) <+ g11 * v1 + c11 * ddt(v1) + g12 * v2 + c12 * ddt(v2);
    I(op, on) <+ g21 * v1 + c21 * ddt(v1) + g22 * v2 + c22 * ddt(v2);
  end
endmodule

// Output-stage bias with the trim DAC. The pair's collectors (cp, cn) carry I(VCCO):
//   iq = (i0 + d0 i1 + d1 i2 + d2 i4 + d3 i8) (1 + tc1 dt + tc2 dt^2) (1 + kv1 dv + kv2 dv^2)
// with dt the temperature above tnom, dv = V(vcc) - vnom, and each bit d read against half
// of V(vcc).
// VBO and VBD are held at their fitted levels through rout, and IREF is loaded by the
// resistance that gives its fitted voltage at 100 uA.
module bayneut_bias(d3, d2, d1, d0, iref, vcc, cp, cn, vbo, vbd, gnd);
  inout d3, d2, d1, d0, iref, vcc, cp, cn, vbo, vbd, gnd;
  electrical d3, d2, d1, d0, iref, vcc, cp, cn, vbo, vbd, gnd;

  parameter real i0 = 14.4e-3;
  parameter real i1 = 0.48e-3;
  parameter real i2 = 0.96e-3;
  parameter real i4 = 1.92e-3;
  parameter real i8 = 3.84e-3;
  parameter real tc1 = 0.0;
  parameter real tc2 = 0.0;
  parameter real kv1 = 0.0;
  parameter real kv2 = 0.0;
  parameter real tnom = 27.0;
  parameter real vnom = 1.1;
  parameter real vbo_dc = 0.9;
  parameter real vbd_dc = 0.9;
  parameter real viref = 0.86 from (0:inf);
  parameter real rout = 10.0 from (0:inf);

  // Turn the bits and the supply on over 20 mV, so that the model stays smooth through a
  // code step or a supply ramp.
  parameter real vsmooth = 0.02 from (0:inf);
  parameter real vcc_on = 0.7;

  real half, b0, b1, b2, b3, on, dt, dv, iq;

  analog begin
    // read the code
    half = V(vcc, gnd) / 2;
    b3 = 0.5 * (1 + tanh((V(d3, gnd) - half) / vsmooth));
    b2 = 0.5 * (1 + tanh((V(d2, gnd) - half) / vsmooth));
    b1 = 0.5 * (1 + tanh((V(d1, gnd) - half) / vsmooth));
    b0 = 0.5 * (1 + tanh((V(d0, gnd) - half) / vsmooth));

    // current against code, temperature and supply
    on = 0.5 * (1 + tanh((V(vcc, gnd) - vcc_on) / vsmooth));
    dt = $temperature - `P_CELSIUS0 - tnom;
    dv = V(vcc, gnd) - vnom;
    iq = (i0 + b0 * i1 + b1 * i2 + b2 * i4 + b3 * i8) * (1 + tc1 * dt + tc2 * dt * dt)
         * (1 + kv1 * dv + kv2 * dv * dv) * on;
    I(cp, gnd) <+ iq / 2;
    I(cn, gnd) <+ iq / 2;

    // bias outputs and IREF
    I(vbo, gnd) <+ (V(vbo, gnd) - vbo_dc * on) / rout;
    I(vbd, gnd) <+ (V(vbd, gnd) - vbd_dc * on) / rout;
    I(iref, gnd) <+ V(iref, gnd) * 100e-6 / viref;
  end
endmodule
