// Real-number model of the Bervane loop around the control logic.
`timescale 1ps/1fs

module bervane_model (
  input  logic                 start,
  input  model_pkg::setup_t    setup,
  input  logic                 reference,
  input  logic                 rst_n,
  input  logic [2:0]           addr,
  input  logic [7:0]           wdata,
  input  logic                 we,
  output logic [7:0]           rdata,
  output logic                 locked,
  output logic                 cal_fail,
  output logic                 lol,
  output logic                 span_exit,
  output logic                 pd,
  output logic                 hold,
  output logic                 kick,
  output logic [2:0]           band,
  output logic                 m4,
  output logic [1:0]           a,
  output logic [1:0]           icp,
  output logic                 fb,
  output logic                 out0,
  output logic                 up,
  output logic                 dn,
  output model_pkg::waveform_t vctrl,
  output model_pkg::waveform_t c1
);
  import model_pkg::*;

  localparam real OVERLAP_MARGIN = 5e-12;

  // CONTROL LOGIC
  logic       logic_pd;
  logic       logic_hold;
  logic       logic_kick;
  logic [2:0] logic_band;
  logic       logic_m4;
  logic [1:0] logic_a;
  logic [1:0] logic_icp;
  logic       span_low;
  logic       span_high;

`ifdef MODEL_WITHOUT_LOGIC
  // Built before the RTL exists: its reset levels, so only preset runs can work.
  assign rdata = 0;
  assign locked = 0;
  assign cal_fail = 0;
  assign lol = 0;
  assign span_exit = 0;
  assign logic_pd = 1;
  assign logic_hold = 1;
  assign logic_kick = 1;
  assign logic_band = 0;
  assign logic_m4 = 1;
  assign logic_a = 0;
  assign logic_icp = 1;
`else
  bervane_logic control (
    .clk(reference),
    .rst_n,
    .fb,
    .addr,
    .wdata,
    .we,
    .span_low,
    .span_high,
    .rdata,
    .pd(logic_pd),
    .hold(logic_hold),
    .kick(logic_kick),
    .band(logic_band),
    .m4(logic_m4),
    .a(logic_a),
    .icp(logic_icp),
    .locked,
    .cal_fail,
    .lol,
    .span_exit
  );
`endif

  assign pd = setup.preset ? setup.pd : logic_pd;
  assign hold = setup.preset ? setup.hold : logic_hold;
  assign kick = setup.preset ? setup.kick : logic_kick;
  assign band = setup.preset ? setup.band : logic_band;
  assign m4 = setup.preset ? setup.m4 : logic_m4;
  assign a = setup.preset ? setup.a : logic_a;
  assign icp = setup.preset ? setup.icp : logic_icp;

  // SUPPLY RIPPLE BY PATH
  real ring_ripple;
  real buffer_ripple;
  real divider_ripple;
  real pfd_ripple;
  real pump_ripple;
  real load_ripple;
  real ctrl_ripple;

  always_comb begin
    ring_ripple = setup.ripple_paths[PATH_RING] ? setup.ripple_amplitude : 0.0;
    buffer_ripple = setup.ripple_paths[PATH_BUFFER] ? setup.ripple_amplitude : 0.0;
    divider_ripple = setup.ripple_paths[PATH_DIVIDER] ? setup.ripple_amplitude : 0.0;
    pfd_ripple = setup.ripple_paths[PATH_PFD] ? setup.ripple_amplitude : 0.0;
    pump_ripple = setup.ripple_paths[PATH_PUMP] ? setup.ripple_amplitude : 0.0;
    load_ripple = setup.ripple_paths[PATH_LOAD] ? setup.ripple_amplitude : 0.0;
    ctrl_ripple = setup.ripple_paths[PATH_CTRL] ? setup.ripple_amplitude : 0.0;
  end

  // BLOCKS
  real current;
  int vctrl_revision;
  waveform_t operating;
  int operating_revision;
  real vs_amplitude;
  real vs_phase;
  logic ring;
  int n;

  assign n = 4 * (3 + int'(m4)) + int'(a);

  pfd_model detector (
    .start, .reference, .feedback(fb),
    .ripple_amplitude(pfd_ripple), .ripple_frequency(setup.ripple_frequency),
    .up, .dn
  );

  pump_model pump (
    .start, .up, .dn, .hold, .pd, .icp, .vctrl,
    .ripple_amplitude(pump_ripple), .ripple_frequency(setup.ripple_frequency),
    .current
  );

  filter_model filter (
    .start, .current, .hold, .pd,
    .start_vctrl(setup.vctrl), .start_c1(setup.c1),
    .vctrl, .c1, .revision(vctrl_revision)
  );

  regulator_model regulator (
    .start, .vctrl, .vctrl_revision, .start_level(setup.vctrl),
    .ripple_amplitude(ring_ripple), .ripple_frequency(setup.ripple_frequency),
    .operating, .revision(operating_revision), .vs_amplitude, .vs_phase
  );

  ring_model oscillator (
    .start, .operating, .revision(operating_revision),
    .vs_amplitude, .vs_phase, .ripple_frequency(setup.ripple_frequency),
    .load_ripple, .ctrl_ripple,
    .band, .kick, .pd, .n, .locked,
    .start_phase(setup.ring_phase),
    .cap(setup.ring_cap), .scale(setup.ring_scale), .offset(setup.ring_offset), .drift(setup.ring_drift),
    .clock(ring)
  );

  buffer_model buffer (
    .start, .in(ring),
    .ripple_amplitude(buffer_ripple), .ripple_frequency(setup.ripple_frequency),
    .out(out0)
  );

  divider_model divider (
    .start, .clock(out0), .m4, .a, .first_count(setup.first_count),
    .ripple_amplitude(divider_ripple), .ripple_frequency(setup.ripple_frequency),
    .fb
  );

  span_model monitor (
    .start, .reference, .pd, .vctrl, .span_low, .span_high
  );

  // ASSERTIONS
  real reset_pulse;
  real range_low;
  real range_high;
  int range_loads;
  logic ready = 0;

  initial begin
    wait (start);
    reset_pulse = parameter_of("pfd_reset");
    control_range(range_low, range_high);
    range_loads = loads;
    ready = 1;
  end

  // up and dn overlap
  real overlap_start = -1;

  always @(up, dn) if (ready) begin
    if (up && dn) begin
      if (overlap_start < 0) overlap_start = seconds($realtime);
    end else if (overlap_start >= 0) begin
      assert (seconds($realtime) - overlap_start <= reset_pulse + OVERLAP_MARGIN)
        else $error("up and dn overlapped %g s, reset pulse %g s", seconds($realtime) - overlap_start, reset_pulse);
      overlap_start = -1;
    end
  end

  // vctrl inside the control range in lock
  always @(posedge reference) if (ready && locked) begin
    real level;
    if (range_loads != loads) begin
      control_range(range_low, range_high);
      range_loads = loads;
    end
    level = value_at(vctrl, seconds($realtime));
    assert (level >= range_low && level <= range_high)
      else $error("vctrl %g V outside the control range %g to %g V in lock", level, range_low, range_high);
  end

  // divide ratio
  int out0_edges = 0;
  int ratio_expected = 0;
  real last_fb = -1;
  real n_changed = 0;

  // The delay makes this a process of its own: Verilator 5.046 runs a plain assignment here
  // as combinational logic and never updates the record.
  always @(n) begin
    #0 n_changed = seconds($realtime);
  end
  always @(posedge out0) out0_edges++;

  // A cycle is judged only when N was steady since well before its first fb edge.
  always @(posedge fb) if (ready) begin
    if (last_fb >= 0 && n_changed < last_fb - 5e-9)
      assert (out0_edges == ratio_expected)
        else $error("divider gave %0d out0 edges per fb edge with N = %0d", out0_edges, ratio_expected);
    ratio_expected = n;
    out0_edges = 0;
    last_fb = seconds($realtime);
  end

endmodule
