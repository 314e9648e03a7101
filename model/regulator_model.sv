// Replica regulator as the ring sees it: one pole from vctrl, and the measured rejection of vdd.
`timescale 1ps/1fs

module regulator_model (
  input  logic                 start,
  input  model_pkg::waveform_t vctrl,
  input  int                   vctrl_revision,
  input  real                  start_level,       // V, in vctrl terms
  input  real                  ripple_amplitude,  // V on vdd
  input  real                  ripple_frequency,
  output model_pkg::waveform_t operating,         // the ring's operating point, in vctrl terms
  output int                   revision,
  output real                  vs_amplitude,      // ripple on vs (V)
  output real                  vs_phase           // rad, against the vdd ripple
);
  import model_pkg::*;

  real tau;
  logic ready = 0;

  initial begin
    real magnitude;
    real phase;
    revision = 0;
    wait (start);
    tau = 1 / (2 * PI * parameter_of("reg_pole"));
    psr_at(ripple_frequency, magnitude, phase);
    vs_amplitude = ripple_amplitude * magnitude;
    vs_phase = phase;
    operating = constant(start_level, seconds($realtime));
    revision++;
    ready = 1;
  end

  // The new vctrl piece passes through the pole term by term from the level reached now.
  always @(vctrl_revision) if (ready) begin
    real t;
    real level;
    real divisor;
    waveform_t input_piece;
    t = seconds($realtime);
    level = value_at(operating, t);
    input_piece = rebase(vctrl, t);
    assert (input_piece.amplitude[2] == 0) else $error("vctrl carries a third mode");
    operating = constant(0, t);
    operating.offset = input_piece.offset - input_piece.slope * tau;
    operating.slope = input_piece.slope;
    for (int k = 0; k < 2; k++) begin
      divisor = 1 + input_piece.rate[k] * tau;
      // A mode at the pole's own rate has no solution of this form, so it is detuned slightly.
      if (absolute(divisor) < 1e-6) divisor = 1e-6;
      operating.amplitude[k] = input_piece.amplitude[k] / divisor;
      operating.rate[k] = input_piece.rate[k];
    end
    operating.amplitude[2] = level - operating.offset - operating.amplitude[0] - operating.amplitude[1];
    operating.rate[2] = -1 / tau;
    revision++;
  end

endmodule
