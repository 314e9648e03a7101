// Phase-frequency detector with a delayed reset.
`timescale 1ps/1fs

module pfd_model (
  input  logic start,
  input  logic reference,
  input  logic feedback,
  input  real  ripple_amplitude,  // V on vdd
  input  real  ripple_frequency,
  output logic up,
  output logic dn
);
  import model_pkg::*;

  real reference_delay;
  real reference_sensitivity;
  real feedback_delay;
  real feedback_sensitivity;
  real reset_pulse;
  logic ready = 0;

  initial begin
    up = 0;
    dn = 0;
    wait (start);
    reference_delay = parameter_of("pfd_delay");
    reference_sensitivity = parameter_of("pfd_sens");
    feedback_delay = parameter_of("pfd_fb_delay");
    feedback_sensitivity = parameter_of("pfd_fb_sens");
    reset_pulse = parameter_of("pfd_reset");
    ready = 1;
  end

  // The two inputs have their own buffers, so each has its own delay and supply sensitivity.
  function automatic real delay_now(real delay, real sensitivity);
    return delay + sensitivity * supply_deviation(ripple_amplitude, ripple_frequency, seconds($realtime));
  endfunction

  task automatic set_up(real after);
    fork begin #(after / PS) up = 1; end join_none
  endtask

  task automatic set_dn(real after);
    fork begin #(after / PS) dn = 1; end join_none
  endtask

  task automatic clear(real after);
    fork begin
      #(after / PS);
      up = 0;
      dn = 0;
    end join_none
  endtask

  always @(posedge reference) if (ready) set_up(delay_now(reference_delay, reference_sensitivity));
  always @(posedge feedback) if (ready) set_dn(delay_now(feedback_delay, feedback_sensitivity));
  always @(posedge up or posedge dn) if (up && dn) clear(reset_pulse);

endmodule
