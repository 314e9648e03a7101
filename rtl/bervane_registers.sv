// Control and status registers on the reference-synchronous bus.
module bervane_registers (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] wdata,             // bits 7:4 are unused in every register
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic       we,
  output logic [7:0] rdata,

  // controls
  output logic       enable,
  output logic       restart,
  output logic       band_override,
  output logic       hold_force,
  output logic [2:0] override_band,
  output logic       m4,
  output logic [1:0] a,
  output logic [1:0] icp,
  output logic       div_accepted,
  output logic       div_changed,

  // status
  input  logic       lol_set,
  input  logic       span_set,
  input  logic       locked,
  input  logic       cal_fail,
  input  logic [2:0] band,
  input  logic [2:0] state_code,
  output logic       lol,
  output logic       span_exit
);

  localparam logic [2:0] CTRL   = 3'd0;
  localparam logic [2:0] DIV    = 3'd1;
  localparam logic [2:0] BAND   = 3'd2;
  localparam logic [2:0] ICP    = 3'd3;
  localparam logic [2:0] STATUS = 3'd4;

  logic div_write;
  logic div_valid;
  logic status_write;
  logic div_error;

  // WRITE DECODE
  assign div_write    = we && addr == DIV;
  assign status_write = we && addr == STATUS;
  assign restart      = we && addr == CTRL && wdata[1];

  // N = 4 (3 + m4) + a, so only m4 = 1 with a = 0 lies above 15.
  assign div_valid    = !(wdata[0] && wdata[2:1] != 2'd0);
  assign div_accepted = div_write && div_valid;
  assign div_changed  = wdata[2:0] != {a, m4};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      band_override <= 1'b0;
      hold_force    <= 1'b0;
      span_exit     <= 1'b0;
      override_band <= 3'd0;
      m4            <= 1'b1;
      a             <= 2'd0;
      icp           <= 2'd1;
      lol           <= 1'b0;
      div_error     <= 1'b0;
    end else begin
      if (we && addr == CTRL) begin
        enable        <= wdata[0];
        band_override <= wdata[2];
        hold_force    <= wdata[3];
      end

      if (div_accepted)
        {a, m4} <= wdata[2:0];

      if (we && addr == BAND)
        override_band <= wdata[2:0];

      if (we && addr == ICP)
        icp <= wdata[1:0];

      if (lol_set)
        lol <= 1'b1;
      else if (status_write)
        lol <= 1'b0;

      if (div_write && !div_valid)
        div_error <= 1'b1;
      else if (status_write)
        div_error <= 1'b0;

      if (span_set)
        span_exit <= 1'b1;
      else if (status_write)
        span_exit <= 1'b0;
    end
  end

  // READ MUX
  always_comb begin
    case (addr)
      CTRL:    rdata = {4'd0, hold_force, band_override, 1'b0, enable};
      DIV:     rdata = {5'd0, a, m4};
      BAND:    rdata = {5'd0, band};
      ICP:     rdata = {6'd0, icp};
      STATUS:  rdata = {span_exit, state_code, div_error, lol, cal_fail, locked};
      default: rdata = 8'd0;
    endcase
  end

endmodule
