// Lock and loss-of-lock detection on window counts and a reference-minus-fb slip count.
module bervane_lock_detector #(
  parameter int WINDOW_CYCLES = 32,
  parameter int DELTA_WIDTH   = 4,
  parameter int COUNT_WIDTH   = $clog2(2 * WINDOW_CYCLES)
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   run,          // cleared and idle when low
  input  logic                   tracking,     // lock declared, watch for its loss
  input  logic [DELTA_WIDTH-1:0] delta,
  input  logic                   window_done,
  input  logic [COUNT_WIDTH-1:0] window_count,
  output logic                   detected,
  output logic                   lost,
  output logic                   confirmed
);

  localparam int LOCK_WINDOWS    = 4;
  localparam int CONFIRM_WINDOWS = 7;
  localparam int SLIP_LIMIT      = 2;
  localparam int SUM_WIDTH       = DELTA_WIDTH + 2;

  logic signed [2:0]           slip;          // held once it reaches the limit
  logic signed [2:0]           slip_next;
  logic signed [SUM_WIDTH-1:0] slip_sum;
  logic signed [2:0]           slip_low;
  logic [2:0]                  good;          // consecutive good windows
  logic                        slipped;
  logic                        in_range;
  logic                        far;
  logic                        window_good;

  // SLIP COUNT
  assign slip_sum = SUM_WIDTH'(slip) + SUM_WIDTH'(1) - SUM_WIDTH'($signed({1'b0, delta}));
  assign slip_low = slip_sum[2:0];

  always_comb begin
    if (slip == 3'(SLIP_LIMIT) || slip == -3'(SLIP_LIMIT))
      slip_next = slip;
    else if (slip_sum >= SUM_WIDTH'(SLIP_LIMIT))
      slip_next = 3'(SLIP_LIMIT);
    else if (slip_sum <= -SUM_WIDTH'(SLIP_LIMIT))
      slip_next = -3'(SLIP_LIMIT);
    else
      slip_next = slip_low;
  end

  assign slipped = slip_next == 3'(SLIP_LIMIT) || slip_next == -3'(SLIP_LIMIT);

  // WINDOW RULES
  assign in_range    = window_count >= COUNT_WIDTH'(WINDOW_CYCLES - 1)
                    && window_count <= COUNT_WIDTH'(WINDOW_CYCLES + 1);
  assign far         = window_count <= COUNT_WIDTH'(WINDOW_CYCLES - 3)
                    || window_count >= COUNT_WIDTH'(WINDOW_CYCLES + 3);
  assign window_good = in_range && !slipped;

  assign detected = run && !tracking && window_done && window_good
                 && good == 3'(LOCK_WINDOWS - 1);
  assign lost     = run && tracking && (slipped || (window_done && far));

  // A failed window restarts the run with the slip count zeroed, except after lock,
  // where the slip count runs free until it reaches the limit.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slip      <= '0;
      good      <= '0;
      confirmed <= 1'b0;
    end else if (!run) begin
      slip      <= '0;
      good      <= '0;
      confirmed <= 1'b0;
    end else begin
      if (window_done && !window_good && !tracking)
        slip <= '0;
      else
        slip <= slip_next;

      if (window_done)
        good <= !window_good ? '0 : good == 3'(CONFIRM_WINDOWS) ? good : good + 1'b1;

      if (tracking && window_done && window_good && good == 3'(CONFIRM_WINDOWS - 1))
        confirmed <= 1'b1;
    end
  end

endmodule
