// Counts fb edges over a window of reference cycles.
module bervane_fb_window #(
  parameter int WINDOW_CYCLES = 32,
  parameter int DELTA_WIDTH   = 4,
  parameter int COUNT_WIDTH   = $clog2(2 * WINDOW_CYCLES)
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   clear,
  input  logic [DELTA_WIDTH-1:0] delta,
  output logic                   done,
  output logic [COUNT_WIDTH-1:0] count
);

  localparam int CYCLE_WIDTH = $clog2(WINDOW_CYCLES);

  logic [CYCLE_WIDTH-1:0] cycle;
  logic [COUNT_WIDTH-1:0] total;
  logic [COUNT_WIDTH:0]   sum;

  // Saturates so that a fast ring reads as too fast, never as a small count.
  assign sum   = {1'b0, total} + (COUNT_WIDTH + 1)'(delta);
  assign count = sum[COUNT_WIDTH] ? '1 : sum[COUNT_WIDTH-1:0];
  assign done  = !clear && cycle == CYCLE_WIDTH'(WINDOW_CYCLES - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= '0;
      total <= '0;
    end else if (clear || done) begin
      cycle <= '0;
      total <= '0;
    end else begin
      cycle <= cycle + 1'b1;
      total <= count;
    end
  end

endmodule
