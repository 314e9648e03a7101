// Control logic of the Bervane PLL, clocked by the 40 MHz reference.
module bervane_logic #(
  parameter int POWER_CYCLES     = 60,
  parameter int PRECHARGE_CYCLES = 60,
  parameter int SETTLE_CYCLES    = 8,
  parameter int WINDOW_CYCLES    = 32,
  parameter int ACQUIRE_TIMEOUT  = 512
) (
  input  logic       clk,      // reference, 40 MHz
  input  logic       rst_n,    // asynchronous, active low
  input  logic       fb,       // divider output, a clock of its own
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  input  logic       span_low,  // vctrl below its usable span, asynchronous
  input  logic       span_high, // vctrl above its usable span, asynchronous
  output logic [7:0] rdata,
  output logic       pd,
  output logic       hold,
  output logic       kick,
  output logic [2:0] band,
  output logic       m4,
  output logic [1:0] a,
  output logic [1:0] icp,
  output logic       locked,
  output logic       cal_fail,
  output logic       lol,
  output logic       span_exit
);

  // Four bits count up to 15 fb edges a reference cycle, well above the fastest ring.
  localparam int FB_WIDTH    = 4;
  localparam int COUNT_WIDTH = $clog2(2 * WINDOW_CYCLES);

  logic                   rst_sync_n;
  logic [FB_WIDTH-1:0]    fb_gray;
  logic [FB_WIDTH-1:0]    delta;
  logic                   window_clear;
  logic                   window_done;
  logic [COUNT_WIDTH-1:0] window_count;
  logic                   detect_run;
  logic                   tracking;
  logic                   lock_detected;
  logic                   lock_lost;
  logic                   lock_confirmed;
  logic                   enable;
  logic                   restart;
  logic                   band_override;
  logic                   hold_force;
  logic [2:0]             override_band;
  logic                   div_accepted;
  logic                   div_changed;
  logic                   lol_set;
  logic [2:0]             state_code;
  logic [1:0]             span_synced;
  logic                   span_set;

  bervane_reset_sync reset_sync (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // FB EDGE COUNT
  bervane_fb_counter #(.WIDTH(FB_WIDTH)) fb_counter (
    .fb    (fb),
    .rst_n (rst_n),
    .gray  (fb_gray)
  );

  bervane_fb_sync #(.WIDTH(FB_WIDTH)) fb_sync (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .gray  (fb_gray),
    .delta (delta)
  );

  bervane_fb_window #(
    .WINDOW_CYCLES (WINDOW_CYCLES),
    .DELTA_WIDTH   (FB_WIDTH),
    .COUNT_WIDTH   (COUNT_WIDTH)
  ) fb_window (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .clear (window_clear),
    .delta (delta),
    .done  (window_done),
    .count (window_count)
  );

  // LOCK DETECTION
  bervane_lock_detector #(
    .WINDOW_CYCLES (WINDOW_CYCLES),
    .DELTA_WIDTH   (FB_WIDTH),
    .COUNT_WIDTH   (COUNT_WIDTH)
  ) lock_detector (
    .clk          (clk),
    .rst_n        (rst_sync_n),
    .run          (detect_run),
    .tracking     (tracking),
    .delta        (delta),
    .window_done  (window_done),
    .window_count (window_count),
    .detected     (lock_detected),
    .lost         (lock_lost),
    .confirmed    (lock_confirmed)
  );

  // SPAN MONITOR
  bervane_level_sync #(.WIDTH(2)) span_sync (
    .clk    (clk),
    .rst_n  (rst_sync_n),
    .level  ({span_high, span_low}),
    .synced (span_synced)
  );

  assign span_set = locked && |span_synced;

  // SEQUENCER
  bervane_sequencer #(
    .POWER_CYCLES     (POWER_CYCLES),
    .PRECHARGE_CYCLES (PRECHARGE_CYCLES),
    .SETTLE_CYCLES    (SETTLE_CYCLES),
    .WINDOW_CYCLES    (WINDOW_CYCLES),
    .ACQUIRE_TIMEOUT  (ACQUIRE_TIMEOUT),
    .COUNT_WIDTH      (COUNT_WIDTH)
  ) sequencer (
    .clk            (clk),
    .rst_n          (rst_sync_n),
    .enable         (enable),
    .restart        (restart),
    .band_override  (band_override),
    .override_band  (override_band),
    .hold_force     (hold_force),
    .div_accepted   (div_accepted),
    .div_changed    (div_changed),
    .window_done    (window_done),
    .window_count   (window_count),
    .lock_detected  (lock_detected),
    .lock_lost      (lock_lost),
    .lock_confirmed (lock_confirmed),
    .window_clear   (window_clear),
    .detect_run     (detect_run),
    .tracking       (tracking),
    .pd             (pd),
    .hold           (hold),
    .kick           (kick),
    .band           (band),
    .locked         (locked),
    .cal_fail       (cal_fail),
    .lol_set        (lol_set),
    .state_code     (state_code)
  );

  // REGISTERS
  bervane_registers registers (
    .clk           (clk),
    .rst_n         (rst_sync_n),
    .addr          (addr),
    .wdata         (wdata),
    .we            (we),
    .rdata         (rdata),
    .enable        (enable),
    .restart       (restart),
    .band_override (band_override),
    .hold_force    (hold_force),
    .override_band (override_band),
    .m4            (m4),
    .a             (a),
    .icp           (icp),
    .div_accepted  (div_accepted),
    .div_changed   (div_changed),
    .lol_set       (lol_set),
    .span_set      (span_set),
    .locked        (locked),
    .cal_fail      (cal_fail),
    .band          (band),
    .state_code    (state_code),
    .lol           (lol),
    .span_exit     (span_exit)
  );

endmodule
