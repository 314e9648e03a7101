`timescale 1ps/1fs

module unit_bench;

  localparam real REF_PERIOD = 25000.0;
  localparam real REF_MHZ    = 40.0;
  localparam real BAND_STEP  = 1.08337;        // tt: 412 MHz in band 0 to 722 MHz in band 7

  // LOGIC TIMING
  localparam int POWER_CYCLES     = 60;
  localparam int PRECHARGE_CYCLES = 60;
  localparam int SEARCH_CYCLES    = 120;
  localparam int ACQUIRE_TIMEOUT  = 512;
  localparam int LOCK_LIMIT       = POWER_CYCLES + SEARCH_CYCLES + ACQUIRE_TIMEOUT + 4;
  localparam int GIVE_UP_LIMIT    = POWER_CYCLES + 2 * SEARCH_CYCLES + PRECHARGE_CYCLES
                                  + 2 * ACQUIRE_TIMEOUT + 8;
  localparam int OVERRIDE_LIMIT   = POWER_CYCLES + PRECHARGE_CYCLES + 2 * ACQUIRE_TIMEOUT + 10;
  localparam int UNCONFIRMED_CYCLES = 3 * 32;     // a lock not yet confirmed
  localparam int FALSE_LOCK_LIMIT = GIVE_UP_LIMIT + 2 * UNCONFIRMED_CYCLES + 16;
  localparam int BENCH_CYCLES     = 400000;

  localparam logic [2:0] OFF       = 3'd0;
  localparam logic [2:0] POWER     = 3'd1;
  localparam logic [2:0] PRECHARGE = 3'd2;
  localparam logic [2:0] SEARCH    = 3'd3;
  localparam logic [2:0] ACQUIRE   = 3'd4;
  localparam logic [2:0] LOCKED    = 3'd5;
  localparam logic [2:0] CAL_FAIL  = 3'd6;

  localparam logic [2:0] CTRL   = 3'd0;
  localparam logic [2:0] DIV    = 3'd1;
  localparam logic [2:0] BAND   = 3'd2;
  localparam logic [2:0] ICP    = 3'd3;
  localparam logic [2:0] STATUS = 3'd4;

  localparam logic [7:0] ENABLE        = 8'h01;
  localparam logic [7:0] RESTART       = 8'h02;
  localparam logic [7:0] BAND_OVERRIDE = 8'h04;
  localparam logic [7:0] HOLD_FORCE    = 8'h08;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb    = 1'b0;
  logic [2:0] addr  = 3'd0;
  logic [7:0] wdata = 8'd0;
  logic       we    = 1'b0;
  logic       span_low  = 1'b0;
  logic       span_high = 1'b0;
  logic [7:0] rdata;
  logic       pd;
  logic       hold;
  logic       kick;
  logic [2:0] band;
  logic       m4;
  logic [1:0] a;
  logic [1:0] icp;
  logic       locked;
  logic       cal_fail;
  logic       lol;
  logic       span_exit;

  bervane_logic dut (.*);

  always #(REF_PERIOD / 2.0) clk = ~clk;

  // RING AND LOOP STAND-IN
  // The ring runs at vmid_mhz[band] while hold is asserted. Once hold has been released
  // for slew_ps, the loop is taken to have pulled it to N x 40 MHz if the band reaches
  // that (low_ratio to high_ratio of its vmid frequency, and at most cap_mhz), with fb
  // edges on the reference edges; otherwise the ring sits at the nearest end it reaches.
  real vmid_mhz [8];
  real low_ratio;
  real high_ratio;
  real cap_mhz;
  real slew_ps;
  real forced_mhz;                     // fb at this frequency whatever the logic does
  bit  forced_aligned;                 // fb on the reference edges whatever the logic does
  real released_at = 0.0;
  int  seed = 7;
  int  fb_edges = 0;

  function automatic int divide_ratio();
    return 4 * (3 + int'(m4)) + int'(a);
  endfunction

  function automatic real target_mhz();
    return REF_MHZ * divide_ratio();
  endfunction

  function automatic real ring_mhz();
    real frequency = vmid_mhz[band];
    if (!hold && $realtime - released_at >= slew_ps) begin
      frequency = target_mhz();
      if (frequency < low_ratio * vmid_mhz[band])
        frequency = low_ratio * vmid_mhz[band];
      if (frequency > high_ratio * vmid_mhz[band])
        frequency = high_ratio * vmid_mhz[band];
    end
    if (frequency > cap_mhz)
      frequency = cap_mhz;
    return frequency;
  endfunction

  function automatic bit phase_locked();
    return !hold && $realtime - released_at >= slew_ps && ring_mhz() == target_mhz();
  endfunction

  always @(negedge hold)
    released_at = $realtime;

  task automatic fb_cycle(real period);
    #(period / 2.0) fb = 1'b1;
    fb_edges++;
    #(period / 2.0) fb = 1'b0;
  endtask

  // Aligned edges land within 40 ps of a reference edge, on either side, so the
  // synchronizer sees edges just before and just after its clock.
  task automatic fb_aligned_cycle();
    real edge_time;
    edge_time = REF_PERIOD / 2.0
              + REF_PERIOD * $ceil(($realtime + 5000.0 - REF_PERIOD / 2.0) / REF_PERIOD)
              + real'($random(seed) % 41);
    #(edge_time - $realtime) fb = 1'b1;
    fb_edges++;
    #(REF_PERIOD / 2.0) fb = 1'b0;
  endtask

  initial begin
    forever begin
      if (forced_aligned)
        fb_aligned_cycle();
      else if (forced_mhz > 0.0)
        fb_cycle(1.0e6 / forced_mhz);
      else if (!rst_n || pd || kick)
        #1000;
      else if (phase_locked())
        fb_aligned_cycle();
      else
        fb_cycle(1.0e6 * divide_ratio() / ring_mhz());
    end
  end

  task automatic set_bands(real band0_mhz, real step);
    for (int b = 0; b < 8; b++)
      vmid_mhz[b] = band0_mhz * step ** b;
  endtask

  // Binary search as the logic makes it, on counts that are never within one of the
  // threshold in these tables.
  function automatic logic [2:0] expected_band(int ratio);
    logic [2:0] result = 3'd0;
    for (int b = 2; b >= 0; b--) begin
      logic [2:0] trial = result | 3'(1 << b);
      if (vmid_mhz[trial] * 32.0 / (REF_MHZ * ratio) < 32.0)
        result = trial;
    end
    return result;
  endfunction

  // BOOKKEEPING
  string case_name;
  int    failures = 0;
  int    case_failures;
  int    unreachable_cases = 0;
  int    cycle = 0;
  bit    monitor_on = 1'b0;
  string monitor_errors [$];
  int    locked_cycles;
  int    searches;

  always @(posedge clk) begin
    cycle++;
    if (cycle > BENCH_CYCLES)
      $fatal(1, "bench ran past %0d reference cycles", BENCH_CYCLES);
  end

  task automatic check(bit condition, string message);
    if (!condition) begin
      failures++;
      case_failures++;
      $display("fail %s: %s", case_name, message);
    end
  endtask

  task automatic info(string message);
    $display("info %s: %s", case_name, message);
  endtask

  // STATE MONITOR
  // Each kind of violation is reported once a case.
  logic [2:0] last_state;
  logic [2:0] last_band;
  logic       last_hold_force;            // hold follows hold_force one cycle later
  logic       last_span_exit;
  int         state_cycles;

  function automatic bit allowed(logic [2:0] from, logic [2:0] to);
    case (to)
      OFF:       return 1'b1;
      POWER:     return from == OFF;
      PRECHARGE: return from != OFF && from != POWER;
      SEARCH:    return from == POWER || from == PRECHARGE;
      ACQUIRE:   return from == SEARCH || from == LOCKED;
      LOCKED:    return from == ACQUIRE;
      CAL_FAIL:  return from == ACQUIRE || from == LOCKED;
      default:   return 1'b0;
    endcase
  endfunction

  task automatic monitor_error(string message);
    foreach (monitor_errors[i])
      if (monitor_errors[i] == message)
        return;
    monitor_errors.push_back(message);
  endtask

  always @(posedge clk) begin : monitor
    logic [2:0] state;
    #1;
    if (monitor_on) begin
      state = dut.state_code;
      if (state != last_state) begin
        if (!allowed(last_state, state))
          monitor_error($sformatf("state %0d entered from %0d", state, last_state));
        if (last_state == POWER && state == SEARCH && state_cycles != POWER_CYCLES)
          monitor_error($sformatf("POWER lasted %0d cycles", state_cycles));
        if (last_state == PRECHARGE && state == SEARCH && state_cycles < PRECHARGE_CYCLES)
          monitor_error($sformatf("PRECHARGE lasted %0d cycles", state_cycles));
        if (last_state == SEARCH && state == ACQUIRE && state_cycles != SEARCH_CYCLES
            && !(dut.registers.band_override && state_cycles == 1))
          monitor_error($sformatf("SEARCH lasted %0d cycles", state_cycles));
        state_cycles = 0;
        if (state == SEARCH)
          searches++;
      end
      state_cycles++;

      if (band != last_band && !(last_state == SEARCH || state == SEARCH))
        monitor_error($sformatf("band moved from %0d to %0d in state %0d", last_band, band, state));

      if (pd != (state == OFF))
        monitor_error($sformatf("pd = %b in state %0d", pd, state));
      if (kick != (state == OFF || state == POWER || state == PRECHARGE))
        monitor_error($sformatf("kick = %b in state %0d", kick, state));
      if (hold != (!(state == ACQUIRE || state == LOCKED) || last_hold_force))
        monitor_error($sformatf("hold = %b in state %0d", hold, state));
      if (locked != (state == LOCKED))
        monitor_error($sformatf("locked = %b in state %0d", locked, state));
      if (cal_fail != (state == CAL_FAIL))
        monitor_error($sformatf("cal_fail = %b in state %0d", cal_fail, state));
      if (locked && hold)
        monitor_error("locked with hold asserted");
      if (locked)
        locked_cycles++;
      if (span_exit && !last_span_exit && last_state != LOCKED)
        monitor_error($sformatf("span_exit set from state %0d", last_state));

      last_state      = state;
      last_band       = band;
      last_hold_force = dut.registers.hold_force;
      last_span_exit  = span_exit;
    end
  end

  // BUS
  task automatic write(logic [2:0] address, logic [7:0] data);
    @(negedge clk);
    addr  = address;
    wdata = data;
    we    = 1'b1;
    @(negedge clk);
    we    = 1'b0;
  endtask

  task automatic read(logic [2:0] address, output logic [7:0] data);
    @(negedge clk);
    addr = address;
    #1 data = rdata;
  endtask

  task automatic set_divide(int ratio);
    logic [7:0] value;
    value = ratio == 16 ? 8'b001 : 8'(((ratio - 12) << 1));
    write(DIV, value);
  endtask

  task automatic wait_cycles(int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  // Waits for a state and returns the cycles it took, or -1.
  task automatic wait_state(logic [2:0] state, int limit, output int waited);
    waited = 0;
    while (dut.state_code != state && waited < limit) begin
      @(posedge clk);
      #2 waited++;
    end
    if (dut.state_code != state)
      waited = -1;
  endtask

  task automatic expect_state(logic [2:0] state, int limit, string what, output int waited);
    wait_state(state, limit, waited);
    check(waited >= 0, $sformatf("%s: state %0d not reached within %0d cycles (state %0d)",
                                 what, state, limit, dut.state_code));
  endtask

  task automatic stay(logic [2:0] state, int count, string what);
    int left = -1;
    for (int i = 0; i < count && left < 0; i++) begin
      @(posedge clk);
      #2 if (dut.state_code != state)
        left = i;
    end
    check(left < 0, $sformatf("%s: left state %0d after %0d cycles, to %0d", what, state, left,
                              dut.state_code));
  endtask

  // CASES
  task automatic start_case(string name);
    case_name      = name;
    case_failures  = 0;
    monitor_on     = 1'b0;
    forced_mhz     = 0.0;
    forced_aligned = 1'b0;
    span_low       = 1'b0;
    span_high      = 1'b0;
    low_ratio      = 0.6;
    high_ratio     = 1.44;
    cap_mhz        = 1.0e6;
    slew_ps        = 2.0e6;
    set_bands(412.0, BAND_STEP);
    @(negedge clk);
    rst_n = 1'b0;
    we    = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    monitor_errors.delete();
    last_state    = dut.state_code;
    last_band     = band;
    last_hold_force = dut.registers.hold_force;
    last_span_exit  = span_exit;
    state_cycles  = 0;
    locked_cycles = 0;
    searches      = 0;
    monitor_on    = 1'b1;
  endtask

  task automatic end_case();
    monitor_on = 1'b0;
    foreach (monitor_errors[i])
      check(1'b0, monitor_errors[i]);
    $display("case %s %s", case_name, case_failures == 0 ? "pass" : "fail");
  endtask

  // Cold start at the current divide ratio; returns the cycles from enable to LOCKED.
  task automatic cold_start(logic [7:0] control, output int waited);
    write(CTRL, control | ENABLE);
    expect_state(LOCKED, LOCK_LIMIT, "cold start", waited);
  endtask

  // Two searches are made before CAL_FAIL, counted from the last start or confirmed lock.
  task automatic expect_calibration_failure(int limit, string what);
    int waited;
    expect_state(CAL_FAIL, limit, what, waited);
    check(searches == 2, $sformatf("%s: %0d searches before CAL_FAIL", what, searches));
    if (waited >= 0) begin
      stay(CAL_FAIL, 600, $sformatf("%s, then", what));
      check(cal_fail && !locked && hold, $sformatf("%s: cal_fail %b locked %b hold %b", what,
                                                    cal_fail, locked, hold));
      if (case_failures == 0)
        unreachable_cases++;
    end
  endtask

  task automatic case_reset();
    logic [7:0] value;
    start_case("reset");
    read(ICP, value);
    check(value == 8'd1, $sformatf("ICP reads %0d", value));
    check(icp == 2'd1, $sformatf("icp = %0d", icp));
    read(DIV, value);
    check(value == 8'b001 && m4 && a == 2'd0, $sformatf("DIV reads %b, m4 %b a %0d", value, m4, a));
    read(CTRL, value);
    check(value == 8'd0, $sformatf("CTRL reads %b", value));
    read(BAND, value);
    check(value == 8'd0 && band == 3'd0, $sformatf("BAND reads %0d", value));
    read(STATUS, value);
    check(value == 8'd0, $sformatf("STATUS reads %b", value));
    check(pd && hold && kick && !locked && !cal_fail && !lol && !span_exit,
          "outputs not at their reset levels");
    write(ICP, 8'd3);
    read(ICP, value);
    check(value == 8'd3 && icp == 2'd3, $sformatf("ICP reads %0d after writing 3", value));
    end_case();
  endtask

  task automatic case_cold_start(string name, int ratio, real band0_mhz, real step);
    int         waited;
    logic [7:0] value;
    start_case(name);
    set_bands(band0_mhz, step);
    set_divide(ratio);
    cold_start(8'd0, waited);
    if (waited >= 0) begin
      info($sformatf("N = %0d locked in band %0d, %0d cycles after enable", ratio, band, waited));
      check(band == expected_band(ratio), $sformatf("band %0d, expected %0d", band,
                                                   expected_band(ratio)));
      read(STATUS, value);
      check(value == {1'b0, LOCKED, 4'b0001}, $sformatf("STATUS reads %b", value));
      stay(LOCKED, 4000, "in lock");
      check(!lol, "lol set in lock");
    end
    end_case();
  endtask

  task automatic case_capped(string name, real fraction);
    start_case(name);
    cap_mhz = fraction * 640.0;
    write(CTRL, ENABLE);
    expect_calibration_failure(FALSE_LOCK_LIMIT, $sformatf("ring capped at %.3f of the target",
                                                           fraction));
    info($sformatf("locked for %0d cycles in all, lol %b", locked_cycles, lol));
    check(locked_cycles < 2 * UNCONFIRMED_CYCLES, $sformatf("locked for %0d cycles", locked_cycles));
    end_case();
  endtask

  task automatic case_drift();
    int         waited;
    logic [7:0] value;
    start_case("drift_after_lock");
    cold_start(8'd0, waited);
    if (waited >= 0) begin
      wait_cycles(400);
      check(!lol && locked, "lock not held before the drift");
      cap_mhz = 0.99 * 640.0;
      for (waited = 0; waited < 400 && !lol; waited++)
        wait_cycles(1);
      check(lol, "lol not set 400 cycles after a 1% drift");
      info($sformatf("lol set %0d cycles after the drift", waited));
      searches = 0;
      expect_calibration_failure(FALSE_LOCK_LIMIT, "after the drift");
      check(lol, "lol not sticky");
      write(STATUS, 8'd0);
      read(STATUS, value);
      check(value == {1'b0, CAL_FAIL, 4'b0010}, $sformatf("STATUS reads %b after clearing", value));
    end
    end_case();
  endtask

  task automatic case_override_unreachable();
    start_case("override_unreachable");
    write(BAND, 8'd0);
    write(CTRL, ENABLE | BAND_OVERRIDE);
    expect_calibration_failure(OVERRIDE_LIMIT, "band 0 at N = 16");
    check(band == 3'd0, $sformatf("band %0d in CAL_FAIL", band));
    end_case();
  endtask

  task automatic case_hold_force_acquire();
    int waited;
    start_case("hold_force_acquire");
    write(CTRL, ENABLE);
    expect_state(ACQUIRE, POWER_CYCLES + SEARCH_CYCLES + 4, "search", waited);
    write(CTRL, ENABLE | HOLD_FORCE);
    locked_cycles = 0;
    searches      = 1;
    expect_calibration_failure(ACQUIRE_TIMEOUT + PRECHARGE_CYCLES + SEARCH_CYCLES
                               + ACQUIRE_TIMEOUT + 8, "hold forced in ACQUIRE");
    check(locked_cycles == 0, $sformatf("locked for %0d cycles with hold forced", locked_cycles));
    end_case();
  endtask

  // The override band runs 0.5% fast at vmid and could lock if hold were released.
  task automatic case_held_near_target();
    start_case("held_near_target");
    set_bands(643.2 / BAND_STEP ** 4, BAND_STEP);
    write(BAND, 8'd4);
    write(CTRL, ENABLE | BAND_OVERRIDE | HOLD_FORCE);
    expect_calibration_failure(OVERRIDE_LIMIT, "held 0.5% fast");
    check(locked_cycles == 0, $sformatf("locked for %0d cycles with hold forced", locked_cycles));
    write(CTRL, ENABLE | BAND_OVERRIDE | RESTART);
    expect_state(LOCKED, PRECHARGE_CYCLES + ACQUIRE_TIMEOUT + 4, "released after a restart",
                 locked_cycles);
    end_case();
  endtask

  task automatic case_unreachable_then_reachable();
    int waited;
    start_case("unreachable_n_then_reachable");
    cap_mhz = 600.0;
    write(CTRL, ENABLE);
    expect_calibration_failure(GIVE_UP_LIMIT, "N = 16 above a 600 MHz ring");
    set_divide(14);
    expect_state(PRECHARGE, 2, "DIV write in CAL_FAIL", waited);
    expect_state(LOCKED, PRECHARGE_CYCLES + SEARCH_CYCLES + ACQUIRE_TIMEOUT + 4, "N = 14", waited);
    check(band == expected_band(14), $sformatf("band %0d at N = 14, expected %0d", band,
                                              expected_band(14)));
    end_case();
  endtask

  task automatic case_refused_divide();
    int         waited;
    logic [7:0] value;
    start_case("refused_div_in_lock");
    cold_start(8'd0, waited);
    if (waited >= 0) begin
      write(DIV, 8'b011);
      read(STATUS, value);
      check(value[3], "div_error not set by N = 17");
      check(m4 && a == 2'd0, $sformatf("m4 %b a %0d after a refused write", m4, a));
      write(DIV, 8'b101);
      read(DIV, value);
      check(value == 8'b001, $sformatf("DIV reads %b after refused writes", value));
      write(DIV, 8'b001);
      stay(LOCKED, 300, "after refused and unchanged DIV writes");
      write(STATUS, 8'hff);
      read(STATUS, value);
      check(value == {1'b0, LOCKED, 4'b0001}, $sformatf("STATUS reads %b after clearing", value));
    end
    end_case();
  endtask

  task automatic case_divide_steps();
    int   waited;
    logic [2:0] bands [12:16];
    start_case("div_steps_in_lock");
    set_divide(12);
    cold_start(8'd0, waited);
    bands[12] = band;
    for (int ratio = 13; ratio <= 16 && waited >= 0; ratio++) begin
      wait_cycles(200);
      set_divide(ratio);
      expect_state(PRECHARGE, 2, $sformatf("write of N = %0d", ratio), waited);
      expect_state(SEARCH, PRECHARGE_CYCLES + 2, $sformatf("N = %0d", ratio), waited);
      expect_state(LOCKED, SEARCH_CYCLES + ACQUIRE_TIMEOUT + 4, $sformatf("N = %0d", ratio), waited);
      bands[ratio] = band;
      check(band == expected_band(ratio), $sformatf("band %0d at N = %0d, expected %0d", band,
                                                   ratio, expected_band(ratio)));
    end
    info($sformatf("bands %0d %0d %0d %0d %0d for N = 12 to 16", bands[12], bands[13], bands[14],
                   bands[15], bands[16]));
    check(!lol, "lol set while stepping N");
    end_case();
  endtask

  task automatic case_restart_and_disable();
    int         waited;
    logic [7:0] value;
    start_case("restart_and_disable");
    cold_start(8'd0, waited);
    if (waited >= 0) begin
      write(CTRL, ENABLE | RESTART);
      expect_state(PRECHARGE, 2, "restart", waited);
      read(CTRL, value);
      check(value == ENABLE, $sformatf("CTRL reads %b after a restart", value));
      expect_state(LOCKED, PRECHARGE_CYCLES + SEARCH_CYCLES + ACQUIRE_TIMEOUT + 4,
                   "after the restart", waited);
      check(!lol, "lol set by a restart");
      write(CTRL, 8'd0);
      expect_state(OFF, 2, "enable cleared", waited);
      check(pd && hold && kick, "OFF without pd, hold and kick");
      write(CTRL, ENABLE);
      expect_state(LOCKED, LOCK_LIMIT, "enabled again", waited);
    end
    end_case();
  endtask

  // fb edges against the sum of the per-cycle counts, with fb stopped at both ends so the
  // synchronizer holds no edge in flight.
  task automatic case_counter(string name, real ratio, bit aligned);
    int sum = 0;
    int edges;
    start_case(name);
    wait_cycles(8);
    fb_edges = 0;
    fork
      begin
        forced_aligned = aligned;
        forced_mhz     = aligned ? 0.0 : ratio * REF_MHZ;
        wait_cycles(2000);
        forced_aligned = 1'b0;
        forced_mhz     = 0.0;
        wait_cycles(8);
      end
      begin
        repeat (2000 + 12) begin
          @(negedge clk);
          sum += int'(dut.delta);
        end
      end
    join
    edges = fb_edges;
    check(sum == edges, $sformatf("counted %0d of %0d fb edges", sum, edges));
    end_case();
  endtask

  // A comparator level high for one cycle from the next negative edge. The synchronizer makes
  // span_set high at exactly one rising edge, the one that samples a write started on the
  // second negative edge after the pulse begins.
  task automatic span_pulse(bit high_side);
    @(negedge clk);
    if (high_side) span_high = 1'b1;
    else span_low = 1'b1;
    @(negedge clk);
    span_high = 1'b0;
    span_low  = 1'b0;
  endtask

  task automatic expect_status(logic [7:0] expected, string what);
    logic [7:0] value;
    read(STATUS, value);
    check(value == expected, $sformatf("%s: STATUS reads %b, expected %b", what, value, expected));
  endtask

  task automatic case_span_exit();
    int waited;
    start_case("span_exit_in_lock");
    span_low = 1'b1;
    write(CTRL, ENABLE);
    expect_state(ACQUIRE, POWER_CYCLES + SEARCH_CYCLES + 4, "search with span_low asserted", waited);
    check(!span_exit, "span_exit set before LOCKED");
    expect_state(LOCKED, ACQUIRE_TIMEOUT + 4, "lock with span_low asserted", waited);
    if (waited >= 0) begin
      wait_cycles(3);
      check(span_exit, "span_exit not set 3 cycles into LOCKED with span_low asserted");
      span_low = 1'b0;
      wait_cycles(50);
      check(span_exit, "span_exit not sticky");
      expect_status({1'b1, LOCKED, 4'b0001}, "span_exit set");

      // cleared on write
      write(STATUS, 8'h00);
      expect_status({1'b0, LOCKED, 4'b0001}, "after clearing");

      // one cycle of span_high
      span_pulse(1'b1);
      wait_cycles(3);
      expect_status({1'b1, LOCKED, 4'b0001}, "one cycle of span_high");

      // set in the cycle of the write
      write(STATUS, 8'h00);
      expect_status({1'b0, LOCKED, 4'b0001}, "cleared again");
      fork
        span_pulse(1'b0);
        begin
          repeat (2) @(negedge clk);
          write(STATUS, 8'h00);
        end
      join
      wait_cycles(3);
      expect_status({1'b1, LOCKED, 4'b0001}, "set in the cycle of the write");

      // set one cycle before the write, which clears it
      write(STATUS, 8'h00);
      fork
        span_pulse(1'b0);
        begin
          repeat (3) @(negedge clk);
          write(STATUS, 8'h00);
        end
      join
      wait_cycles(3);
      expect_status({1'b0, LOCKED, 4'b0001}, "set one cycle before the write");

      // and one cycle after it, which the write does not touch
      fork
        span_pulse(1'b1);
        begin
          repeat (1) @(negedge clk);
          write(STATUS, 8'h00);
        end
      join
      wait_cycles(3);
      expect_status({1'b1, LOCKED, 4'b0001}, "set one cycle after the write");
      write(STATUS, 8'h00);

      // outside LOCKED the inputs are ignored
      span_high = 1'b1;
      write(CTRL, ENABLE | RESTART);
      expect_state(PRECHARGE, 2, "restart", waited);
      write(STATUS, 8'h00);
      expect_state(ACQUIRE, PRECHARGE_CYCLES + SEARCH_CYCLES + 4, "search with span_high asserted",
                   waited);
      check(!span_exit, "span_exit set outside LOCKED");
      span_high = 1'b0;
      expect_state(LOCKED, ACQUIRE_TIMEOUT + 4, "lock after the restart", waited);
      wait_cycles(20);
      check(!span_exit, "span_exit set in LOCKED with both inputs low");
    end
    end_case();
  endtask

  task automatic case_span_exit_calibration_failure();
    start_case("span_exit_in_cal_fail");
    span_low  = 1'b1;
    span_high = 1'b1;
    write(BAND, 8'd0);
    write(CTRL, ENABLE | BAND_OVERRIDE);
    expect_calibration_failure(OVERRIDE_LIMIT, "band 0 at N = 16 with both span inputs asserted");
    check(!span_exit, "span_exit set without a lock");
    end_case();
  endtask

  initial begin
    case_reset();
    case_counter("count_half_rate", 0.5, 1'b0);
    case_counter("count_aligned", 1.0, 1'b1);
    case_counter("count_2.5x", 2.5, 1'b0);
    case_counter("count_3.7x", 3.7, 1'b0);
    case_cold_start("cold_start_n16", 16, 412.0, BAND_STEP);
    case_cold_start("cold_start_n12", 12, 412.0, BAND_STEP);
    case_cold_start("slow_corner_n16", 16, 319.0, (567.0 / 319.0) ** (1.0 / 7.0));
    case_cold_start("fast_corner_n12", 12, 564.0, (987.0 / 564.0) ** (1.0 / 7.0));
    case_capped("ring_1.5pct_slow", 0.985);
    case_capped("ring_5pct_slow", 0.95);
    case_drift();
    case_override_unreachable();
    case_hold_force_acquire();
    case_held_near_target();
    case_unreachable_then_reachable();
    case_refused_divide();
    case_divide_steps();
    case_restart_and_disable();
    case_span_exit();
    case_span_exit_calibration_failure();
    $display("failures = %0d", failures);
    $display("unreachable_cases = %0d", unreachable_cases);
    $display("end");
    $finish;
  end

endmodule
