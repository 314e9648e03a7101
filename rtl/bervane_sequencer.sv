// Start-up sequencer, band search and acquisition control.
module bervane_sequencer #(
  parameter int POWER_CYCLES     = 60,
  parameter int PRECHARGE_CYCLES = 60,
  parameter int SETTLE_CYCLES    = 8,
  parameter int WINDOW_CYCLES    = 32,
  parameter int ACQUIRE_TIMEOUT  = 512,
  parameter int COUNT_WIDTH      = $clog2(2 * WINDOW_CYCLES)
) (
  input  logic                   clk,
  input  logic                   rst_n,

  // registers
  input  logic                   enable,
  input  logic                   restart,
  input  logic                   band_override,
  input  logic [2:0]             override_band,
  input  logic                   hold_force,
  input  logic                   div_accepted,
  input  logic                   div_changed,

  // detection
  input  logic                   window_done,
  input  logic [COUNT_WIDTH-1:0] window_count,
  input  logic                   lock_detected,
  input  logic                   lock_lost,
  input  logic                   lock_confirmed,
  output logic                   window_clear,
  output logic                   detect_run,
  output logic                   tracking,

  // analog controls and status
  output logic                   pd,
  output logic                   hold,
  output logic                   kick,
  output logic [2:0]             band,
  output logic                   locked,
  output logic                   cal_fail,
  output logic                   lol_set,
  output logic [2:0]             state_code
);

  typedef enum logic [2:0] {
    OFF       = 3'd0,
    POWER     = 3'd1,
    PRECHARGE = 3'd2,
    SEARCH    = 3'd3,
    ACQUIRE   = 3'd4,
    LOCKED    = 3'd5,
    CAL_FAIL  = 3'd6
  } state_t;

  localparam int SEARCH_STEP = SETTLE_CYCLES + WINDOW_CYCLES;
  localparam int LONGEST_A   = POWER_CYCLES > PRECHARGE_CYCLES ? POWER_CYCLES : PRECHARGE_CYCLES;
  localparam int LONGEST_B   = SEARCH_STEP > ACQUIRE_TIMEOUT ? SEARCH_STEP : ACQUIRE_TIMEOUT;
  localparam int LONGEST     = LONGEST_A > LONGEST_B ? LONGEST_A : LONGEST_B;
  localparam int TIMER_WIDTH = $clog2(LONGEST);

  state_t                 state;
  state_t                 state_next;
  logic [TIMER_WIDTH-1:0] timer;
  logic [TIMER_WIDTH-1:0] timer_next;
  logic [1:0]             step;
  logic [1:0]             step_next;
  logic [2:0]             band_next;
  logic [2:0]             trial;
  logic                   retried;           // one acquisition has failed already
  logic                   retried_next;
  logic                   new_search;
  state_t                 give_up;           // after a failed acquisition

  assign trial      = 3'b100 >> step;
  assign give_up    = state_t'(retried ? CAL_FAIL : PRECHARGE);
  assign new_search = (restart || (div_accepted && (div_changed || state == CAL_FAIL)))
                   && state != OFF && state != POWER;

  // NEXT STATE
  always_comb begin
    state_next   = state;
    timer_next   = timer + 1'b1;
    step_next    = step;
    band_next    = band;
    retried_next = retried;
    lol_set      = 1'b0;

    case (state)
      OFF: begin
        retried_next = 1'b0;
        if (enable)
          state_next = POWER;
      end

      POWER:
        if (timer == TIMER_WIDTH'(POWER_CYCLES - 1))
          state_next = SEARCH;

      PRECHARGE:
        if (timer == TIMER_WIDTH'(PRECHARGE_CYCLES - 1))
          state_next = SEARCH;

      SEARCH:
        if (band_override) begin
          band_next  = override_band;
          state_next = ACQUIRE;
        end else if (window_done) begin
          if (window_count >= COUNT_WIDTH'(WINDOW_CYCLES))
            band_next = band & ~trial;
          if (step == 2'd2) begin
            state_next = ACQUIRE;
          end else begin
            band_next  = band_next | (trial >> 1);
            step_next  = step + 1'b1;
            timer_next = '0;
          end
        end

      ACQUIRE:
        if (lock_detected && !hold_force) begin
          state_next = LOCKED;
        end else if (timer == TIMER_WIDTH'(ACQUIRE_TIMEOUT - 1)) begin
          state_next   = give_up;
          retried_next = 1'b1;
        end

      // A lock lost before it was confirmed counts as a failed acquisition, so a ring
      // that is slightly off target ends in CAL_FAIL instead of hunting for good.
      LOCKED:
        if (lock_lost) begin
          lol_set = 1'b1;
          if (lock_confirmed) begin
            state_next   = PRECHARGE;
            retried_next = 1'b0;
          end else begin
            state_next   = give_up;
            retried_next = 1'b1;
          end
        end else if (hold_force) begin
          state_next = ACQUIRE;
        end

      default: ;
    endcase

    if (!enable)
      state_next = OFF;

    if (state_next != state)
      timer_next = '0;

    if (new_search && enable) begin
      state_next   = PRECHARGE;
      timer_next   = '0;
      retried_next = 1'b0;
    end

    if (state_next == SEARCH && state != SEARCH) begin
      step_next = 2'd0;
      band_next = band_override ? override_band : 3'b100;
    end
  end

  // STATE AND OUTPUT REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= OFF;
      timer    <= '0;
      step     <= '0;
      band     <= '0;
      retried  <= 1'b0;
      pd       <= 1'b1;
      hold     <= 1'b1;
      kick     <= 1'b1;
      locked   <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      state    <= state_next;
      timer    <= timer_next;
      step     <= step_next;
      band     <= band_next;
      retried  <= retried_next;
      pd       <= state_next == OFF;
      hold     <= hold_force || !(state_next == ACQUIRE || state_next == LOCKED);
      kick     <= state_next == OFF || state_next == POWER || state_next == PRECHARGE;
      locked   <= state_next == LOCKED;
      cal_fail <= state_next == CAL_FAIL;
    end
  end

  // DETECTION CONTROL
  assign detect_run   = ((state == ACQUIRE || state == LOCKED) && !hold) || state == CAL_FAIL;
  assign tracking     = state == LOCKED;
  assign window_clear = state == SEARCH ? timer < TIMER_WIDTH'(SETTLE_CYCLES) : !detect_run;
  assign state_code   = state;

endmodule
