// Phase buffer on vdd: a delay that moves with the supply.
`timescale 1ps/1fs

module buffer_model (
  input  logic start,
  input  logic in,
  input  real  ripple_amplitude,  // V on vdd
  input  real  ripple_frequency,
  output logic out
);
  import model_pkg::*;

  real delay;
  real sensitivity;
  realtime start_time;
  logic ready = 0;

  initial begin
    out = 0;
    wait (start);
    delay = parameter_of("buf_delay");
    sensitivity = parameter_of("buf_sens");
    start_time = $realtime;
    out = in;
    ready = 1;
  end

  task automatic launch(real after, logic level);
    fork begin #(after / PS) out = level; end join_none
  endtask

  // The ring takes its first level at start, which is passed on at once and is not an edge.
  always @(in) if (ready) begin
    if ($realtime == start_time) out = in;
    else launch(delay + sensitivity * supply_deviation(ripple_amplitude, ripple_frequency, seconds($realtime)), in);
  end

endmodule
