// Brings the fb Gray count into the reference domain and gives fb edges per cycle.
module bervane_fb_sync #(
  parameter int WIDTH = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] delta
);

  logic [WIDTH-1:0] meta;
  logic [WIDTH-1:0] stable;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] previous;

  // TWO-FLOP SYNCHRONIZER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta     <= '0;
      stable   <= '0;
      previous <= '0;
    end else begin
      meta     <= gray;
      stable   <= meta;
      previous <= count;
    end
  end

  // DECODE
  always_comb begin
    for (int i = 0; i < WIDTH; i++)
      count[i] = ^(stable >> i);
  end

  assign delta = count - previous;

endmodule
