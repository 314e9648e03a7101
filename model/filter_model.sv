// Loop filter (R and C1 in series, C2 at vctrl) with the hold buffer's drive.
`timescale 1ps/1fs

module filter_model (
  input  logic                 start,
  input  real                  current,      // A into vctrl
  input  logic                 hold,
  input  logic                 pd,
  input  real                  start_vctrl,
  input  real                  start_c1,
  output model_pkg::waveform_t vctrl,
  output model_pkg::waveform_t c1,
  output int                   revision
);
  import model_pkg::*;

  real r;
  real c1_farad;
  real c2_farad;
  real hold_start;
  real hold_slew;                // V/s
  real hold_g_c1;                // S, buffer into C1
  real hold_g_vctrl;             // S, buffer into vctrl
  real vmid;
  logic hold_ready = 0;
  logic ready = 0;
  logic knee = 0;                // toggles where a slew ends
  int pd_generation = 0;
  int piece_generation = 0;

  initial begin
    revision = 0;
    wait (start);
    r = parameter_of("lpf_r");
    c1_farad = parameter_of("lpf_c1");
    c2_farad = parameter_of("lpf_c2");
    hold_start = parameter_of("hold_start");
    hold_slew = parameter_of("hold_slew");
    hold_g_c1 = 1 / parameter_of("hold_r_c1");
    hold_g_vctrl = 1 / parameter_of("hold_r_vctrl");
    vmid = parameter_of("vmid");
    vctrl = constant(start_vctrl, seconds($realtime));
    c1 = constant(start_c1, seconds($realtime));
    if (!pd) arm_hold(pd_generation);
    ready = 1;
  end

  // HOLD BUFFER START
  task automatic arm_hold(int mine);
    fork begin
      #(hold_start / PS);
      if (mine == pd_generation && !pd) hold_ready = 1;
    end join_none
  endtask

  always @(pd) if (ready) begin
    pd_generation++;
    hold_ready = 0;
    if (!pd) arm_hold(pd_generation);
  end

  // SLEW END
  task automatic arm_knee(real delay, int mine);
    fork begin
      #(delay / PS);
      if (mine == piece_generation) knee = !knee;
    end join_none
  endtask

  // EXACT STEP
  // Every change of the pump current or of the hold drive, and the end of a slew, starts a
  // new closed-form piece.
  always @(current, hold, pd, hold_ready, ready, knee) if (ready) begin
    real t;
    real slew_time;
    t = seconds($realtime);
    piece_generation++;
    slew_time = start_piece(value_at(vctrl, t), value_at(c1, t), t, hold && !pd && hold_ready);
    if (slew_time > 0) arm_knee(slew_time, piece_generation);
    revision++;
  end

  // The new piece from v and u at t; returns how long it slews, 0 where it does not.
  function automatic real start_piece(real v, real u, real t, bit drive);
    real total;
    real tau;
    real charge;
    real gap;
    real gap_final;
    real demand;
    real limit;
    real direction;
    real a11;
    real a12;
    real a21;
    real a22;
    real input_v;
    real input_u;
    real determinant;
    real half_trace;
    real root;
    real fast;
    real slow;
    real v_final;
    real u_final;
    real weight_fast;
    real weight_slow;

    vctrl = constant(v, t);
    c1 = constant(u, t);
    if (!drive) begin
      // Charge on C1 + C2 ramps with the current, and v - u relaxes with R C1 C2 / (C1 + C2).
      total = c1_farad + c2_farad;
      tau = r * c1_farad * c2_farad / total;
      charge = c2_farad * v + c1_farad * u;
      gap = v - u;
      gap_final = current * r * c1_farad / total;
      vctrl.offset = (charge + c1_farad * gap_final) / total;
      vctrl.slope = current / total;
      vctrl.amplitude[0] = c1_farad * (gap - gap_final) / total;
      vctrl.rate[0] = -1 / tau;
      c1.offset = (charge - c2_farad * gap_final) / total;
      c1.slope = current / total;
      c1.amplitude[0] = -c2_farad * (gap - gap_final) / total;
      c1.rate[0] = -1 / tau;
      return 0;
    end

    // While the resistive drive asks for more than the buffer's slew current, both nodes
    // move at hold_slew, and the slew ends where the two meet. The 1e-6 margin keeps the
    // piece that starts there, a femtosecond off, from slewing again.
    demand = hold_g_c1 * (vmid - u) + hold_g_vctrl * (vmid - v);
    limit = hold_slew * (c1_farad + c2_farad);
    if (absolute(demand) > (1 + 1e-6) * limit) begin
      direction = demand > 0 ? 1.0 : -1.0;
      vctrl.slope = direction * hold_slew;
      c1.slope = direction * hold_slew;
      return (absolute(demand) - limit) / ((hold_g_c1 + hold_g_vctrl) * hold_slew);
    end

    // Both nodes pulled to vmid, C1 through hold_r_c1 and vctrl through hold_r_vctrl: two
    // real modes of the 2 x 2 system.
    a11 = -(1 / r + hold_g_vctrl) / c2_farad;
    a12 = 1 / (r * c2_farad);
    a21 = 1 / (r * c1_farad);
    a22 = -(1 / r + hold_g_c1) / c1_farad;
    input_v = (current + hold_g_vctrl * vmid) / c2_farad;
    input_u = hold_g_c1 * vmid / c1_farad;
    determinant = a11 * a22 - a12 * a21;
    v_final = (a12 * input_u - a22 * input_v) / determinant;
    u_final = (a21 * input_v - a11 * input_u) / determinant;
    half_trace = (a11 + a22) / 2;
    root = $sqrt(half_trace * half_trace - determinant);
    fast = half_trace - root;
    slow = half_trace + root;
    weight_slow = ((u - u_final) - (v - v_final) * (fast - a11) / a12) / (slow - fast);
    weight_fast = (v - v_final) / a12 - weight_slow;
    vctrl.offset = v_final;
    vctrl.amplitude[0] = weight_slow * a12;
    vctrl.rate[0] = slow;
    vctrl.amplitude[1] = weight_fast * a12;
    vctrl.rate[1] = fast;
    c1.offset = u_final;
    c1.amplitude[0] = weight_slow * (slow - a11);
    c1.rate[0] = slow;
    c1.amplitude[1] = weight_fast * (fast - a11);
    c1.rate[1] = fast;
    return 0;
  endfunction

endmodule
