// Logic bench probe: logs the logic's state, status, bus and vctrl, and can pause the reference.
`timescale 1ps/1fs

module logic_probe (
  input logic                 reference,
  input logic [2:0]           state,
  input logic [2:0]           band,
  input logic                 locked,
  input logic                 cal_fail,
  input logic                 lol,
  input logic                 div_error,
  input logic                 span_exit,
  input logic                 m4,
  input logic [1:0]           a,
  input logic [1:0]           logic_icp,
  input logic [1:0]           pump_icp,
  input logic [2:0]           addr,
  input logic                 we,
  input logic [7:0]           rdata,
  input model_pkg::waveform_t vctrl
);
  import model_pkg::*;

  localparam real VCTRL_STEP = 5e-3;  // V moved since the last sample that forces a new one

  int file = 0;
  logic [29:0] last;
  logic [29:0] now;
  real level;
  real logged_level;
  bit first = 1;

  function automatic real plusarg_real(string name);
    string text;
    real value = -1;
    if ($value$plusargs({name, "=%s"}, text) && (!numeric(text) || $sscanf(text, "%f", value) != 1))
      $fatal(1, "+%s=%s is not a number", name, text);
    return value;
  endfunction

  initial begin
    string path;
    if ($value$plusargs("probe=%s", path)) file = $fopen(path, "w");
    if (file == 0) $fatal(1, "probe: no +probe file to write");
  end

  // SAMPLES
  // Values are taken at the reference's rising edge, before the edge's own updates, as a
  // synchronous bus master would read them.
  always @(posedge reference) begin
    now = {state, band, locked, cal_fail, lol, div_error, span_exit, m4, a, logic_icp, pump_icp,
           addr, we, rdata};
    level = value_at(vctrl, seconds($realtime));
    if (first || now != last || absolute(level - logged_level) > VCTRL_STEP) begin
      $fwrite(file, "%.12e %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.6f\n",
              seconds($realtime), state, band, locked, cal_fail, lol, div_error, span_exit, m4, a,
              logic_icp, pump_icp, addr, we, rdata, level);
      $fflush(file);
      logged_level = level;
    end
    last = now;
    first = 0;
  end

  // REFERENCE PAUSE
  // The harness times every reference edge from reference_start, so moving it later stops the
  // reference, and the logic with it, while the loop keeps running.
  real pause_delay;
  real pause_length;

  initial begin
    pause_delay = plusarg_real("pause_delay");
    pause_length = plusarg_real("pause_length");
    if (pause_delay >= 0 && pause_length > 0) begin
      @(posedge locked);
      #(pause_delay / PS);
      model_harness.reference_start = model_harness.reference_start + pause_length;
      $fwrite(file, "pause %.12e %.12e\n", seconds($realtime), pause_length);
      $fflush(file);
    end
  end

  final if (file != 0) $fclose(file);

endmodule

bind bervane_model logic_probe probe (
  .reference, .state(control.state_code), .band, .locked, .cal_fail, .lol,
  .div_error(control.registers.div_error), .span_exit, .m4, .a, .logic_icp, .pump_icp(icp),
  .addr, .we, .rdata, .vctrl
);
