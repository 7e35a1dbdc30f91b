// Behavioural model of the LUAR-QUAD quadrature VCO for long records.
`include "constants.vams"
`include "disciplines.vams"

module luar_quad_model(ip, in, qp, qn, ct);
  inout ip, in, qp, qn, ct;
  electrical ip, in, qp, qn, ct;
  electrical ip_l, in_l, qp_l, qn_l;   // coil half to its loss resistor
  electrical slope_i, slope_q;         // rate of change of the squared swings
  electrical turn_i, turn_q;           // tank voltage a quarter period on

  // CODES AND MISMATCH
  parameter integer band = 4 from [0:7];
  parameter integer trim = 8 from [0:15];        // Q tank
  parameter integer trim_fixed = 8 from [0:15];  // I tank copy
  parameter real mismatch = 0.0;                 // Q tank charge over I tank charge, less one

  // COIL
  parameter real coil = 3.0e-9;        // across the tank
  parameter real coil_r = 4.6;         // across the tank

  // TANK CHARGE, q(v) = c1 v + c3 v^3 + c5 v^5 for each part
  parameter real fixed_c1 = 0.0;       // bank at code 0, trim at code 0, buffers, pair and wiring
  parameter real fixed_c3 = 0.0;
  parameter real fixed_c5 = 0.0;
  parameter real band_c1 = 0.0;        // one band LSB, code 1 less code 0
  parameter real band_c3 = 0.0;
  parameter real band_c5 = 0.0;
  parameter real unit_c1 = 0.0;        // one trim unit, driver high less driver low
  parameter real unit_c3 = 0.0;
  parameter real unit_c5 = 0.0;
  parameter real swing_fit = 1.5;      // largest amplitude of the block runs

  // TANK LOSS, i(v) = g1 v + g3 v^3
  parameter real fixed_g1 = 0.0;
  parameter real fixed_g3 = 0.0;
  parameter real band_g1 = 0.0;
  parameter real unit_g1 = 0.0;

  // PAIR AND TAIL, i = -limit tanh(v / knee) (1 + coupling)
  parameter real limit = 2.5e-3;
  parameter real knee = 0.1;

  // COUPLING PAIR, second-harmonic modulation of each core's limit
  // The gain falls with the core's own amplitude a, as the pair leaves saturation.
  parameter real couple_in = 0.0;      // per V^2 of the difference of squared swings
  parameter real couple_in2 = 0.0;     // per V^2, times a^2
  parameter real couple_in4 = 0.0;     // per V^2, times a^4
  parameter real couple_quad = 0.0;    // per V^2, on the difference's slope over 2 w0
  parameter real couple_quad2 = 0.0;   // per V^2, times a^2
  parameter real couple_quad4 = 0.0;   // per V^2, times a^4
  parameter real w0 = 1.5e10;          // rad/s of the block runs' drive

  real vi, vq, code_i, code_q, scale_q;
  real diff, drive_i, drive_q, square_i, square_q;

  analog function real charge;
    input v, c1, c3, c5, reach;
    real v, c1, c3, c5, reach, held;
    begin
      held = min(max(v, -reach), reach);
      charge = c1 * held + c3 * pow(held, 3) + c5 * pow(held, 5)
               + (c1 + 3 * c3 * held * held + 5 * c5 * pow(held, 4)) * (v - held);
    end
  endfunction

  analog begin
    vi = V(ip, in);
    vq = V(qp, qn);
    code_i = trim_fixed;
    code_q = trim;
    scale_q = 1.0 + mismatch;

    // TANK CHARGE
    I(ip, in) <+ ddt(charge(vi, fixed_c1 + band * band_c1 + code_i * unit_c1,
                             fixed_c3 + band * band_c3 + code_i * unit_c3,
                             fixed_c5 + band * band_c5 + code_i * unit_c5, swing_fit));
    I(qp, qn) <+ ddt(scale_q * charge(vq, fixed_c1 + band * band_c1 + code_q * unit_c1,
                                       fixed_c3 + band * band_c3 + code_q * unit_c3,
                                       fixed_c5 + band * band_c5 + code_q * unit_c5, swing_fit));

    // TANK LOSS
    I(ip, in) <+ (fixed_g1 + band * band_g1 + code_i * unit_g1) * vi + fixed_g3 * pow(vi, 3);
    I(qp, qn) <+ (fixed_g1 + band * band_g1 + code_q * unit_g1) * vq + fixed_g3 * pow(vq, 3);

    // COIL, two halves to the centre tap
    V(ip, ip_l) <+ 0.5 * coil * ddt(I(ip, ip_l));
    V(ip_l, ct) <+ 0.5 * coil_r * I(ip_l, ct);
    V(in, in_l) <+ 0.5 * coil * ddt(I(in, in_l));
    V(in_l, ct) <+ 0.5 * coil_r * I(in_l, ct);
    V(qp, qp_l) <+ 0.5 * coil * ddt(I(qp, qp_l));
    V(qp_l, ct) <+ 0.5 * coil_r * I(qp_l, ct);
    V(qn, qn_l) <+ 0.5 * coil * ddt(I(qn, qn_l));
    V(qn_l, ct) <+ 0.5 * coil_r * I(qn_l, ct);

    // AMPLITUDES
    I(turn_i) <+ V(turn_i) - ddt(vi) / w0;
    I(turn_q) <+ V(turn_q) - ddt(vq) / w0;
    square_i = vi * vi + V(turn_i) * V(turn_i);
    square_q = vq * vq + V(turn_q) * V(turn_q);

    // SECOND HARMONIC
    diff = vi * vi - vq * vq;
    I(slope_i) <+ V(slope_i) - ddt(diff) / (2 * w0);
    I(slope_q) <+ V(slope_q) + ddt(diff) / (2 * w0);

    // PAIR, TAIL AND COUPLING
    drive_i = 1 + (couple_in + couple_in2 * square_i + couple_in4 * square_i * square_i) * diff
                + (couple_quad + couple_quad2 * square_i + couple_quad4 * square_i * square_i) * V(slope_i);
    drive_q = 1 - (couple_in + couple_in2 * square_q + couple_in4 * square_q * square_q) * diff
                + (couple_quad + couple_quad2 * square_q + couple_quad4 * square_q * square_q) * V(slope_q);
    I(ip, in) <+ -limit * tanh(vi / knee) * drive_i;
    I(qp, qn) <+ -limit * tanh(vq / knee) * drive_q;
  end
endmodule
