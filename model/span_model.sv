// Span monitor: two comparators on vctrl at vmid - below and vmid + above.
`timescale 1ps/1fs

module span_model #(
  // span_monitor's balance points at tt from its own deck, used when the parameter file
  // gives none
  parameter real BELOW = 0.0421,  // V under vmid
  parameter real ABOVE = 0.1505   // V over vmid
) (
  input  logic                 start,
  input  logic                 reference,
  input  logic                 pd,
  input  model_pkg::waveform_t vctrl,
  output logic                 span_low,
  output logic                 span_high
);
  import model_pkg::*;

  real below;
  real above;
  real level;
  real vmid;

  initial begin
    span_low = 0;
    span_high = 0;
  end

  // Thresholds are read at every evaluation, so a parameter file loaded during the run
  // moves them with vmid. The comparators are looked at on the reference's falling edges,
  // half a cycle ahead of the synchronizer's first flop.
  always @(negedge reference, pd) if (start) begin
    if (pd) begin
      span_low = 0;
      span_high = 0;
    end else begin
      below = values.exists("span_below") ? values["span_below"] : BELOW;
      above = values.exists("span_above") ? values["span_above"] : ABOVE;
      vmid = parameter_of("vmid");
      level = value_at(vctrl, seconds($realtime));
      span_low = level < vmid - below;
      span_high = level > vmid + above;
    end
  end

endmodule
