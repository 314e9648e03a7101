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
  real hold_r;
  real hold_start;
  real vmid;
  logic hold_ready = 0;
  logic ready = 0;
  int pd_generation = 0;

  initial begin
    revision = 0;
    wait (start);
    r = parameter_of("lpf_r");
    c1_farad = parameter_of("lpf_c1");
    c2_farad = parameter_of("lpf_c2");
    hold_r = parameter_of("hold_r");
    hold_start = parameter_of("hold_start");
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

  // EXACT STEP
  // Every change of the pump current or of the hold drive starts a new closed-form piece.
  always @(current, hold, pd, hold_ready, ready) if (ready) begin
    real t;
    t = seconds($realtime);
    start_piece(value_at(vctrl, t), value_at(c1, t), t, hold && !pd && hold_ready);
    revision++;
  end

  function automatic void start_piece(real v, real u, real t, bit drive);
    real total;
    real tau;
    real charge;
    real gap;
    real gap_final;
    real g;
    real a11;
    real a12;
    real a21;
    real a22;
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
    end else begin
      // Both nodes pulled to vmid through hold_r: two real modes of the 2 x 2 system.
      g = 1 / hold_r;
      a11 = -(1 / r + g) / c2_farad;
      a12 = 1 / (r * c2_farad);
      a21 = 1 / (r * c1_farad);
      a22 = -(1 / r + g) / c1_farad;
      half_trace = (a11 + a22) / 2;
      root = $sqrt(half_trace * half_trace - (a11 * a22 - a12 * a21));
      fast = half_trace - root;
      slow = half_trace + root;
      v_final = vmid + current / (2 * g) + current / (2 * (2 / r + g));
      u_final = vmid + current / (2 * g) - current / (2 * (2 / r + g));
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
    end
  endfunction

endmodule
