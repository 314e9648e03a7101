// Scenario harness for the loop model, chosen and set by plusargs.
`timescale 1ps/1fs

module model_harness;
  import model_pkg::*;

  localparam real LOCK_WINDOW = 100e-12;  // phase error counted as locked

  logic       start = 0;
  setup_t     setup;
  logic       reference = 0;
  logic       rst_n = 1;
  logic [2:0] addr = 0;
  logic [7:0] wdata = 0;
  logic       we = 0;
  logic [7:0] rdata;
  logic       locked;
  logic       cal_fail;
  logic       lol;
  logic       span_exit;
  logic       pd;
  logic       hold;
  logic       kick;
  logic [2:0] band;
  logic       m4;
  logic [1:0] a;
  logic [1:0] icp;
  logic       fb;
  logic       out0;
  logic       up;
  logic       dn;
  waveform_t  vctrl;
  waveform_t  c1;

  bervane_model loop (.*);

  // FILTER ALONE
  logic      filter_start = 0;
  real       filter_current = 0;
  logic      filter_hold = 0;
  real       filter_vctrl_start = 0;
  real       filter_c1_start = 0;
  waveform_t filter_vctrl;
  waveform_t filter_c1;
  int        filter_revision;

  filter_model bench_filter (
    .start(filter_start), .current(filter_current), .hold(filter_hold), .pd(1'b0),
    .start_vctrl(filter_vctrl_start), .start_c1(filter_c1_start),
    .vctrl(filter_vctrl), .c1(filter_c1), .revision(filter_revision)
  );

  // PLUSARGS
  function automatic void fail(string message);
    $display("fail %s", message);
    $fatal(1, "%s", message);
  endfunction

  function automatic real real_arg(string name, real fallback, bit required = 0);
    string text;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (required) fail($sformatf("+%s is required", name));
      return fallback;
    end
    if (!numeric(text) || $sscanf(text, "%f", value) != 1 || !finite(value))
      fail($sformatf("+%s=%s is not a number", name, text));
    return value;
  endfunction

  function automatic int int_arg(string name, int fallback, int low, int high, bit required = 0);
    real value = real_arg(name, fallback, required);
    if (value != $floor(value) || value < low || value > high)
      fail($sformatf("+%s=%g is not a whole number from %0d to %0d", name, value, low, high));
    return int'(value);
  endfunction

  // REFERENCE
  real fref;
  real reference_start = -1;
  real reference_jump = 0;       // s added to every edge from jump_edge on
  longint jump_edge = 0;

  function automatic real reference_edge(longint k);
    return reference_start + k / fref + (k >= jump_edge ? reference_jump : 0.0);
  endfunction

  initial begin
    wait (reference_start >= 0);
    for (longint k = 0; ; k++) begin
      #(reference_edge(k) / PS - $realtime);
      reference = 1;
      #((reference_edge(k) + 0.5 / fref) / PS - $realtime);
      reference = 0;
    end
  end

  // PHASE ERROR
  // Each reference edge is paired with the nearer of the fb edges around it.
  bit monitor = 0;
  real pending[$];
  real last_fb = -1;
  int errors_reported = 0;
  real lock_entry = -1;

  always @(posedge reference) if (monitor) pending.push_back(seconds($realtime));

  always @(posedge fb) if (monitor) begin
    real t;
    real edge_time;
    real error;
    t = seconds($realtime);
    while (pending.size() > 0) begin
      edge_time = pending.pop_front();
      error = (last_fb >= 0 && edge_time - last_fb < t - edge_time) ? last_fb - edge_time : t - edge_time;
      phase_error(edge_time, error);
    end
    last_fb = t;
  end

  string scenario;

  function automatic void phase_error(real edge_time, real error);
    errors_reported++;
    if (scenario == "step") $display("edge %.15e %.15e", edge_time, error);
    if (absolute(error) > LOCK_WINDOW) lock_entry = -1;
    else if (lock_entry < 0) lock_entry = edge_time;
  endfunction

  // PRESETS
  function automatic void set_divide(int n_value);
    setup.m4 = n_value == 16;
    setup.a = 2'(n_value - 4 * (3 + (n_value == 16)));
  endfunction

  // Ring phase and divider count that put the first fb edge at first_fb
  function automatic void start_ring(int n_value, real first_fb);
    real frequency;
    real ring_time;
    real phase;
    frequency = ring_table(int'(setup.band), setup.vctrl + setup.ring_offset) * setup.ring_scale;
    if (frequency <= 0) fail($sformatf("band %0d stalls at %g V", setup.band, setup.vctrl));
    ring_time = first_fb - parameter_of("div_delay") - parameter_of("buf_delay");
    if (ring_time <= 0) fail($sformatf("first fb at %g s comes before the divider and buffer delays", first_fb));
    phase = -frequency * ring_time;
    setup.ring_phase = phase - $floor(phase);
    setup.first_count = -int'($floor(phase));
    if (setup.first_count > n_value)
      fail($sformatf("first fb at %g s is more than one divider cycle away", first_fb));
  endfunction

  function automatic void clear_setup();
    setup.preset = 0;
    setup.pd = 1;
    setup.hold = 1;
    setup.kick = 1;
    setup.band = 0;
    setup.m4 = 1;
    setup.a = 0;
    setup.icp = 1;
    setup.vctrl = 0;
    setup.c1 = 0;
    setup.ring_phase = 0;
    setup.first_count = 0;
    setup.ripple_amplitude = 0;
    setup.ripple_frequency = 1e6;
    setup.ripple_paths = '1;
    setup.ring_cap = real_arg("ring_cap", 0);
    setup.ring_scale = real_arg("ring_scale", 1);
    setup.ring_offset = real_arg("ring_offset", 0);
    setup.ring_drift = real_arg("ring_drift", 0);
  endfunction

  function automatic void preset_loop(int band_value, int n_value, real level);
    setup.preset = 1;
    setup.pd = 0;
    setup.hold = 0;
    setup.kick = 0;
    setup.band = 3'(band_value);
    set_divide(n_value);
    setup.icp = 1;
    setup.vctrl = level;
    setup.c1 = level;
  endfunction

  // BUS
  task automatic write(bit [2:0] where, bit [7:0] value);
    @(negedge reference);
    addr = where;
    wdata = value;
    we = 1;
    @(negedge reference);
    we = 0;
  endtask

  // SCENARIOS
  task automatic run_step();
    int n_value = int_arg("n", 16, 12, 16, 1);
    int cycles = int_arg("cycles", 0, 1, 1000000, 1);
    real first_fb = real_arg("first_fb", 0, 1);
    real shift = real_arg("shift", 0, 1);
    // With aligned, the first aligned reference edges come shift after the fb edges and
    // every later one jump later still: a loop that settles in lock before its step.
    jump_edge = longint'(int_arg("aligned", 0, 0, 1000));
    reference_jump = jump_edge > 0 ? real_arg("jump", 0, 1) : 0.0;
    preset_loop(int_arg("band", 0, 0, 7, 1), n_value, real_arg("vctrl", 0, 1));
    start_ring(n_value, first_fb);
    if (first_fb + shift < 0) fail("the first reference edge falls before zero");
    start = 1;
    reference_start = first_fb + shift;
    monitor = 1;
    wait (errors_reported >= cycles);
  endtask

  task automatic run_ripple();
    int n_value = int_arg("n", 16, 12, 16);
    int band_value = int_arg("band", -1, -1, 7);
    real settle = real_arg("settle", 0, 1);
    real periods = int_arg("periods", 1, 1, 1000);
    real first_fb = 20e-9;
    real target = n_value * fref;
    real level;
    real window;
    real length;
    real first_edge = -1;
    real tie;
    real tie_low = 1;
    real tie_high = -1;
    longint index = 0;
    if (band_value < 0) begin
      // band whose lock point lies nearest vmid
      for (int b = 0; b < 8; b++)
        if (ring_lock_point(b, target, level)
            && (band_value < 0 || absolute(level - parameter_of("vmid")) < absolute(setup.vctrl - parameter_of("vmid")))) begin
          band_value = b;
          setup.vctrl = level;
        end
      if (band_value < 0) fail($sformatf("no band reaches %g Hz", target));
    end
    if (!ring_lock_point(band_value, target, level)) fail($sformatf("band %0d does not reach %g Hz", band_value, target));
    preset_loop(band_value, n_value, level);
    $display("preset %0d %.15e", band_value, level);
    setup.ripple_amplitude = real_arg("amplitude", 0, 1);
    setup.ripple_frequency = real_arg("frequency", 0, 1);
    if (setup.ripple_frequency <= 0) fail("+frequency must be positive");
    setup.ripple_paths = 7'(int_arg("paths", 127, 0, 127));
    start_ring(n_value, first_fb);
    window = periods / setup.ripple_frequency;
    length = settle + window;
    start = 1;
    reference_start = first_fb;

    // time interval error of out0 over whole ripple periods
    while (seconds($realtime) < length) begin
      @(posedge out0);
      if (seconds($realtime) < settle || seconds($realtime) > length) continue;
      if (first_edge < 0) first_edge = seconds($realtime);
      tie = seconds($realtime) - first_edge - index / target;
      index++;
      if (tie < tie_low) tie_low = tie;
      if (tie > tie_high) tie_high = tie;
    end
    if (index < 2) fail("no out0 edges in the ripple window");
    $display("ripple %.15e %.15e %0d", tie_high - tie_low, window, index);
  endtask

  task automatic run_cold();
    int n_value = int_arg("n", 16, 12, 16, 1);
    real hold_time = real_arg("lock_hold", 2e-6);
    real length = real_arg("length", -1);
    string bus_file;
    real release_time;
    real locked_at = -1;
    int locked_band = -1;
    logic [7:0] divide;
    clear_setup();
    rst_n = 0;
    start = 1;
    reference_start = 10e-9;

    repeat (4) @(posedge reference);
    @(negedge reference);
    rst_n = 1;

    // The logic's registers leave reset through a synchronizer a few cycles later.
    repeat (4) @(posedge reference);
    divide = {5'b0, 2'(n_value - 4 * (3 + (n_value == 16))), n_value == 16};
    write(1, divide);
    addr = 1;
    @(negedge reference);
    if (rdata != divide) fail($sformatf("DIV reads %0h after writing %0h", rdata, divide));

    // A bus file takes over every write after DIV, the enable too.
    if ($value$plusargs("bus=%s", bus_file)) play_bus(bus_file, seconds($realtime));
    else write(0, 8'h01);
    wait (!pd);
    release_time = seconds($realtime);
    $display("release %.15e", release_time);
    monitor = 1;

    fork
      forever begin
        @(posedge locked);
        locked_at = seconds($realtime);
        locked_band = int'(band);
      end
    join_none
    warm_after_lock();

    if (length > 0) begin
      #((release_time + length) / PS - $realtime);
    end else begin
      forever begin
        wait (locked);
        fork : watch
          begin
            #(hold_time / PS);
          end
          begin
            @(negedge locked);
          end
        join_any
        disable watch;
        if (locked) break;
      end
    end
    if (locked && lock_entry >= 0)
      $display("cold %.15e %.15e %0d", lock_entry - release_time, locked_at - release_time, locked_band);
    else if (length > 0) $display("unlocked %.15e", seconds($realtime) - release_time);
    else fail("lock held but the phase error is outside 100 ps");
  endtask

  // A second parameter file replaces the first warm_delay after the first lock: the die
  // warming, or cooling, after the search.
  task automatic warm_after_lock();
    string path;
    string problem;
    real delay;
    if (!$value$plusargs("warm=%s", path)) return;
    delay = real_arg("warm_delay", 0, 1);
    if (delay < 0) fail("+warm_delay must not be negative");
    fork
      begin
        @(posedge locked);
        #(delay / PS);
        problem = load(path);
        if (problem != "") fail(problem);
        $display("warm %.15e", seconds($realtime));
      end
    join_none
  endtask

  // Bus writes from a file of 'time address data' lines, times from origin
  task automatic play_bus(string path, real origin);
    int file;
    string line;
    string rest;
    string time_text;
    string where_text;
    string value_text;
    real when;
    int where;
    int value;
    real times[$];
    int addresses[$];
    int data[$];
    file = $fopen(path, "r");
    if (file == 0) fail($sformatf("cannot open bus file '%s'", path));
    while ($fgets(line, file) > 0) begin
      if ($sscanf(line, "%s", rest) != 1) continue;
      if ($sscanf(line, "%s %s %s", time_text, where_text, value_text) != 3
          || $sscanf(line, "%s %s %s %s", time_text, where_text, value_text, rest) == 4
          || !numeric(time_text) || !numeric(where_text) || !numeric(value_text)
          || $sscanf(time_text, "%f", when) != 1 || $sscanf(where_text, "%d", where) != 1
          || $sscanf(value_text, "%d", value) != 1
          || when < 0 || where < 0 || where > 7 || value < 0 || value > 255)
        fail($sformatf("bus file '%s': not a 'time address data' line: %s", path, line));
      times.push_back(when);
      addresses.push_back(where);
      data.push_back(value);
    end
    $fclose(file);
    fork
      foreach (times[k]) begin
        if ((origin + times[k]) / PS > $realtime) #((origin + times[k]) / PS - $realtime);
        write(3'(addresses[k]), 8'(data[k]));
      end
    join_none
  endtask

  always @(pd, hold, kick, band, locked, cal_fail, lol, span_exit) if (scenario == "cold" && start)
    $display("logic %.15e %0d %0d %0d %0d %0d %0d %0d %0d", seconds($realtime),
             pd, hold, kick, band, locked, cal_fail, lol, span_exit);

  task automatic run_filter();
    real duration = real_arg("duration", 0, 1);
    int samples = int_arg("samples", 4, 1, 100000);
    filter_vctrl_start = real_arg("vctrl", 0, 1);
    filter_c1_start = real_arg("c1", 0, 1);
    filter_hold = int_arg("hold", 0, 0, 1) == 1;
    filter_current = real_arg("current", 0);
    filter_start = 1;
    for (int k = 1; k <= samples; k++) begin
      #((duration * k / samples) / PS - $realtime);
      $display("filter %.15e %.15e %.15e", seconds($realtime),
               value_at(filter_vctrl, seconds($realtime)), value_at(filter_c1, seconds($realtime)));
    end
  endtask

  // MAIN
  initial begin
    string path;
    string problem;
    real timeout;
    if (!$value$plusargs("parameters=%s", path)) fail("+parameters is required");
    problem = load(path);
    if (problem != "") fail(problem);
    fref = parameter_of("fref");
    if (!$value$plusargs("scenario=%s", scenario)) fail("+scenario is required");
    clear_setup();
    timeout = real_arg("timeout", 100e-6);
    fork
      begin
        #(timeout / PS);
        if (scenario == "cold") fail($sformatf("never locked within %g s", timeout));
        fail($sformatf("time-out at %g s", timeout));
      end
    join_none
    case (scenario)
      "step": run_step();
      "ripple": run_ripple();
      "cold": run_cold();
      "filter": run_filter();
      default: fail($sformatf("unknown scenario '%s'", scenario));
    endcase
    $display("end %.15e", seconds($realtime));
    $finish;
  end

endmodule
