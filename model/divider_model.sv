// Pulse-swallow divider by N = 4 (3 + m4) + a, clocked by out0.
`timescale 1ps/1fs

module divider_model (
  input  logic       start,
  input  logic       clock,
  input  logic       m4,
  input  logic [1:0] a,
  input  int         first_count,       // clock edges up to the first fb, 0 for N
  input  real        ripple_amplitude,  // V on vdd
  input  real        ripple_frequency,
  output logic       fb
);
  import model_pkg::*;

  real delay;
  real sensitivity;
  int count = 0;
  int modulus;
  realtime start_time;
  logic ready = 0;

  initial begin
    fb = 0;
    wait (start);
    delay = parameter_of("div_delay");
    sensitivity = parameter_of("div_sens");
    modulus = first_count > 0 ? first_count : 4 * (3 + int'(m4)) + int'(a);
    start_time = $realtime;
    ready = 1;
  end

  task automatic launch(real after, logic level);
    fork begin #(after / PS) fb = level; end join_none
  endtask

  function automatic real delay_now();
    return delay + sensitivity * supply_deviation(ripple_amplitude, ripple_frequency, seconds($realtime));
  endfunction

  // M and A are loaded when the count wraps. out0 takes its first level at start, which is
  // not an edge.
  always @(posedge clock) if (ready && $realtime > start_time) begin
    count++;
    if (count >= modulus) begin
      count = 0;
      modulus = 4 * (3 + int'(m4)) + int'(a);
      launch(delay_now(), 1);
    end else if (count == modulus / 2) launch(delay_now(), 0);
  end

endmodule
