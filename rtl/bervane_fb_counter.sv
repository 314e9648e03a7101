// Gray-coded counter of fb edges, clocked by fb.
module bervane_fb_counter #(
  parameter int WIDTH = 4
) (
  input  logic             fb,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  always_comb begin
    for (int i = 0; i < WIDTH; i++)
      binary[i] = ^(gray >> i);
    binary_next = binary + 1'b1;
  end

  // The raw reset is released here without synchronizing to fb. Only bit 0 can move on
  // the first edge out of reset, so a late release leaves a valid Gray code either way.
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n)
      gray <= '0;
    else
      gray <= binary_next ^ (binary_next >> 1);
  end

endmodule
