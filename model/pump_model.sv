// Charge pump current from the measured up and dn tables.
`timescale 1ps/1fs

module pump_model (
  input  logic                 start,
  input  logic                 up,
  input  logic                 dn,
  input  logic                 hold,
  input  logic                 pd,
  input  logic [1:0]           icp,
  input  model_pkg::waveform_t vctrl,
  input  real                  ripple_amplitude,
  input  real                  ripple_frequency,
  output real                  current  // A into vctrl
);
  import model_pkg::*;

  real up_sensitivity;
  real dn_sensitivity;
  logic ready = 0;

  initial begin
    current = 0;
    wait (start);
    up_sensitivity = parameter_of("pump_up_sens");
    dn_sensitivity = parameter_of("pump_dn_sens");
    ready = 1;
  end

  // The current is held between PFD edges at its value for vctrl at the edge.
  always @(up, dn, hold, pd, icp, ready) begin
    real t;
    real v;
    real deviation;
    if (!ready || hold || pd || (!up && !dn)) current = 0;
    else begin
      t = seconds($realtime);
      v = value_at(vctrl, t);
      deviation = supply_deviation(ripple_amplitude, ripple_frequency, t);
      current = icp_ratio[icp] * ((up ? pump_up_at(v) * (1 + up_sensitivity * deviation) : 0.0)
                                  - (dn ? pump_dn_at(v) * (1 + dn_sensitivity * deviation) : 0.0));
    end
  end

endmodule
