// JABIFA behavioural model

`include "constants.vams"
`include "disciplines.vams"

module jabifa_pa(VPA, VDD, VSS, RFIN, RANGE, RFOUT);
  inout VPA, VDD, VSS, RFIN, RANGE, RFOUT;
  electrical VPA, VDD, VSS, RFIN, RANGE, RFOUT;
  electrical GA, GB, D, Q;
  electrical choke_r, trap_r, trap_c, tank_r, tank, match_r, match, decouple;

  // supply of the block runs
  parameter real vdd_fit = 1.5 from (0:inf);

  // driver input, the admittance that RFIN sees at f0
  parameter real c_in = 0.5e-12 from [0:inf);
  parameter real g_in = 0 from [0:inf);

  // driver output: RFIN level at which each gate switches, gate level over VDD, slew rates
  parameter real threshold_a = 0;
  parameter real threshold_b = 0;
  parameter real gate_level = 1 from (0:1.2];
  parameter real slew_rise_a = 2e10 from (0:inf);
  parameter real slew_fall_a = 2e10 from (0:inf);
  parameter real slew_rise_b = 2e10 from (0:inf);
  parameter real slew_fall_b = 2e10 from (0:inf);

  // supply currents at vdd_fit
  parameter real i_driver = 5e-3 from [0:inf);
  parameter real i_bias = 0.2e-3 from [0:inf);

  // segments: channel conductance g = k * softplus(VG - vt) behind r_series, I = vsat * tanh(VD / vsat) / (r_series + 1 / g)
  parameter real k_a = 1e-3 from [0:inf);
  parameter real vt_a = 0.5;
  parameter real n_a = 0.05 from (0:inf);
  parameter real vsat_a = 1 from (0:inf);
  parameter real r_series_a = 0 from [0:inf);
  parameter real k_b = 1e-2 from [0:inf);
  parameter real vt_b = 0.5;
  parameter real n_b = 0.05 from (0:inf);
  parameter real vsat_b = 1 from (0:inf);
  parameter real r_series_b = 0 from [0:inf);

  // drain capacitance: c_off, and c_middle while the cascode conducts below v_knee
  parameter real c_off = 0.45e-12 from [0:inf);
  parameter real c_middle = 0.7e-12 from [0:inf);
  parameter real v_knee = 1.2;
  parameter real v_width = 0.1 from (0:inf);
  parameter real r_loss = 1 from [0:inf);

  // output network, the schematic's elements
  parameter real l_choke = 8.5e-9 from (0:inf);
  parameter real r_choke = 10.9 from (0:inf);
  parameter real l_trap = 2.3e-9 from (0:inf);
  parameter real r_trap = 2.9 from (0:inf);
  parameter real c_trap = 0.46e-12 from (0:inf);
  parameter real l_tank = 3.5e-9 from (0:inf);
  parameter real r_tank = 4.5 from (0:inf);
  parameter real c_tank = 0.13e-12 from (0:inf);
  parameter real l_match = 1.45e-9 from (0:inf);
  parameter real r_match = 1.86 from (0:inf);
  parameter real c_match = 0.52e-12 from (0:inf);
  parameter real c_block = 4e-12 from (0:inf);
  parameter real c_decouple = 20e-12 from (0:inf);
  parameter real r_decouple = 10 from (0:inf);
  parameter real c_wire_tank = 10e-15 from [0:inf);
  parameter real c_wire_match = 15e-15 from [0:inf);
  parameter real c_wire_out = 20e-15 from [0:inf);

  // smoothing widths
  parameter real v_sharp = 5e-3 from (0:inf);
  parameter real v_round = 0.05 from (0:inf);

  branch (VPA, choke_r) choke;
  branch (D, trap_r) trap;
  branch (D, tank_r) tank_coil;
  branch (tank, match_r) match_coil;

  real supply, on_b, target_a, target_b, error_a, error_b, slew_a, slew_b;
  real drive_a, drive_b, vd, vq, current_a, current_b, charge;

  analog function real softplus;
    input x, width;
    real x, width;
    begin
      if (x / width > 30)
        softplus = x;
      else
        softplus = width * ln(1 + exp(x / width));
    end
  endfunction

  // ln(cosh(x)) without overflow
  analog function real logcosh;
    input x;
    real x;
    begin
      logcosh = abs(x) + ln(1 + exp(-2 * abs(x))) - ln(2);
    end
  endfunction

  analog begin
    supply = V(VDD, VSS);

    // input admittance
    I(RFIN, VSS) <+ g_in * V(RFIN, VSS) + c_in * ddt(V(RFIN, VSS));

    // gate targets; RANGE low holds segment B off
    on_b = 0.5 * (1 + tanh((V(RANGE, VSS) - 0.5 * supply) / v_round));
    target_a = gate_level * supply * 0.5 * (1 + tanh((V(RFIN, VSS) - threshold_a) / v_sharp));
    target_b = on_b * gate_level * supply * 0.5 * (1 + tanh((V(RFIN, VSS) - threshold_b) / v_sharp));

    // Each gate slews toward its target at its own rise or fall rate, which
    // gives the driver's straight edges; the node is scaled to 1 pF.
    error_a = target_a - V(GA, VSS);
    error_b = target_b - V(GB, VSS);
    slew_a = 0.5 * (slew_rise_a + slew_fall_a) + 0.5 * (slew_rise_a - slew_fall_a) * tanh(error_a / v_round);
    slew_b = 0.5 * (slew_rise_b + slew_fall_b) + 0.5 * (slew_rise_b - slew_fall_b) * tanh(error_b / v_round);
    I(GA, VSS) <+ 1e-12 * (ddt(V(GA, VSS)) - slew_a * tanh(error_a / v_round));
    I(GB, VSS) <+ 1e-12 * (ddt(V(GB, VSS)) - slew_b * tanh(error_b / v_round));

    // supply currents, the driver's scaled with VDD as C V f
    I(VDD, VSS) <+ i_driver * supply / vdd_fit + i_bias;

    // switched segments
    vd = V(D, VSS);
    drive_a = k_a * softplus(V(GA, VSS) - vt_a, n_a);
    drive_b = k_b * softplus(V(GB, VSS) - vt_b, n_b);
    current_a = drive_a / (1 + r_series_a * drive_a) * vsat_a * tanh(vd / vsat_a);
    current_b = drive_b / (1 + r_series_b * drive_b) * vsat_b * tanh(vd / vsat_b);
    I(D, VSS) <+ current_a + current_b;

    // drain charge behind its loss resistance, the integral of c_off + c_middle * (1 - tanh((V - v_knee) / v_width)) / 2
    vq = V(Q, VSS);
    charge = c_off * vq + 0.5 * c_middle * (vq - v_width * logcosh((vq - v_knee) / v_width));
    I(Q, VSS) <+ ddt(charge);
    I(D, Q) <+ V(D, Q) / max(r_loss, 1e-3);

    // choke
    V(choke) <+ l_choke * ddt(I(choke));
    I(choke_r, D) <+ V(choke_r, D) / r_choke;

    // 2f0 trap
    V(trap) <+ l_trap * ddt(I(trap));
    I(trap_r, trap_c) <+ V(trap_r, trap_c) / r_trap;
    I(trap_c, VSS) <+ c_trap * ddt(V(trap_c, VSS));

    // 3f0 tank
    V(tank_coil) <+ l_tank * ddt(I(tank_coil));
    I(tank_r, tank) <+ V(tank_r, tank) / r_tank;
    I(D, tank) <+ c_tank * ddt(V(D, tank));

    // L-section match and DC block
    V(match_coil) <+ l_match * ddt(I(match_coil));
    I(match_r, match) <+ V(match_r, match) / r_match;
    I(match, VSS) <+ c_match * ddt(V(match, VSS));
    I(match, RFOUT) <+ c_block * ddt(V(match, RFOUT));

    // VPA decoupling and wire loads
    I(VPA, decouple) <+ c_decouple * ddt(V(VPA, decouple));
    I(decouple, VSS) <+ V(decouple, VSS) / r_decouple;
    I(tank, VSS) <+ c_wire_tank * ddt(V(tank, VSS));
    I(match, VSS) <+ c_wire_match * ddt(V(match, VSS));
    I(RFOUT, VSS) <+ c_wire_out * ddt(V(RFOUT, VSS));
  end
endmodule
