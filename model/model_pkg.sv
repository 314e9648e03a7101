// Parameter store, tables and waveforms shared by the block models.
`timescale 1ps/1fs

package model_pkg;

  localparam real PI = 3.14159265358979323846;
  localparam real PS = 1e-12;  // seconds in one time unit

  // Ripple path bits of setup_t.ripple_paths
  localparam int PATH_RING = 0;
  localparam int PATH_BUFFER = 1;
  localparam int PATH_DIVIDER = 2;
  localparam int PATH_PFD = 3;
  localparam int PATH_PUMP = 4;
  localparam int PATH_LOAD = 5;    // the ring's frequency against vdd at a held vs
  localparam int PATH_CTRL = 6;    // vdd into vctrl

  // A voltage from origin on: offset + slope (t - origin) + sum of amplitude exp(rate (t - origin))
  typedef struct {
    real origin;
    real offset;
    real slope;
    real amplitude[3];
    real rate[3];
  } waveform_t;

  typedef struct {
    bit       preset;            // loop controls below instead of the logic's
    bit       pd;
    bit       hold;
    bit       kick;
    bit [2:0] band;
    bit       m4;
    bit [1:0] a;
    bit [1:0] icp;
    real      vctrl;             // V at start, on vctrl and the regulator
    real      c1;                // V at start
    real      ring_phase;        // cycles at start, 0 to 1
    int       first_count;       // out0 rising edges up to the first fb
    real      ripple_amplitude;  // V on vdd
    real      ripple_frequency;  // Hz
    bit [6:0] ripple_paths;
    real      ring_cap;          // largest ring frequency over N fref, 0 for none
    real      ring_scale;
    real      ring_offset;       // V added to the ring's vctrl
    real      ring_drift;        // relative frequency change per second after lock
  } setup_t;

  real values[string];
  int loads = 0;                  // parameter files loaded, a later one replacing the tables
  real pump_v[$];
  real pump_up[$];
  real pump_dn[$];
  localparam int MAX_RING_POINTS = 512;

  // The ring's tables are read at every quadrature point, so they sit in fixed arrays.
  int ring_count;
  real ring_v[MAX_RING_POINTS];
  real ring_f[8][MAX_RING_POINTS];
  bit  ring_known[8];             // bands that the file gives a table for
  real ring_ceiling;              // V, where the ring's tables stop rising
  real psr_f[$];
  real psr_mag[$];
  real ctrl_mag[$];               // vctrl over vdd on the psr grid, where the file gives it
  real ctrl_phase[$];
  real psr_phase[$];
  real icp_ratio[$];

  // PARAMETER FILE

  function automatic string load(string path);
    int file;
    string line;
    string key;
    string token;
    string rest;
    real value;
    int line_number = 0;

    file = $fopen(path, "r");
    if (file == 0) return $sformatf("cannot open parameter file '%s'", path);
    values.delete();
    while ($fgets(line, file) > 0) begin
      line_number++;
      if ($sscanf(line, "%s", key) != 1) continue;
      if ($sscanf(line, "%s %s", key, token) != 2 || $sscanf(line, "%s %s %s", key, token, rest) == 3
          || !numeric(token)
          || $sscanf(token, "%f", value) != 1 || !finite(value)) begin
        $fclose(file);
        return $sformatf("%s:%0d: not a 'name value' line: %s", path, line_number, line);
      end
      if (values.exists(key)) begin
        $fclose(file);
        return $sformatf("%s:%0d: %s given twice", path, line_number, key);
      end
      values[key] = value;
    end
    $fclose(file);
    if (values.size() == 0) return $sformatf("no parameters in '%s'", path);
    loads++;
    return build_tables();
  endfunction

  function automatic bit numeric(string token);
    if (token.len() == 0) return 0;
    for (int k = 0; k < token.len(); k++)
      if (!(token[k] inside {"0", "1", "2", "3", "4", "5", "6", "7", "8", "9", ".", "e", "E", "+", "-"})) return 0;
    return 1;
  endfunction

  function automatic bit finite(real value);
    return value == value && value < 1e300 && value > -1e300;
  endfunction

  // Callers pass their own $realtime: a package's $realtime, and $realtime times a real, both
  // lose the femtoseconds in Verilator 5.046.
  function automatic real seconds(realtime t);
    return t * PS;
  endfunction

  function automatic real absolute(real value);
    return value < 0 ? -value : value;
  endfunction

  function automatic real parameter_of(string name);
    if (!values.exists(name)) $fatal(1, "missing parameter %s", name);
    return values[name];
  endfunction

  function automatic string read_list(string name, int count, output real result[$]);
    string key;
    result.delete();
    for (int k = 0; k < count; k++) begin
      key = $sformatf("%s_%0d", name, k);
      if (!values.exists(key)) return $sformatf("missing parameter %s", key);
      result.push_back(values[key]);
    end
    return "";
  endfunction

  function automatic string read_count(string name, output int count);
    real value;
    if (!values.exists(name)) return $sformatf("missing parameter %s", name);
    value = values[name];
    count = int'(value);
    if (real'(count) != value || count < 2) return $sformatf("%s = %g is not a count of 2 or more", name, value);
    return "";
  endfunction

  function automatic string rising(string name, const ref real grid[$]);
    for (int k = 1; k < grid.size(); k++)
      if (grid[k] <= grid[k - 1]) return $sformatf("%s does not rise at %0d", name, k);
    return "";
  endfunction

  function automatic string build_tables();
    string problem;
    int count;
    real grid[$];
    real column[$];

    problem = read_count("pump_count", count);
    if (problem == "") problem = read_list("pump_v", count, pump_v);
    if (problem == "") problem = read_list("pump_up", count, pump_up);
    if (problem == "") problem = read_list("pump_dn", count, pump_dn);
    if (problem == "") problem = rising("pump_v", pump_v);
    if (problem != "") return problem;

    problem = read_count("ring_count", ring_count);
    if (problem == "" && ring_count > MAX_RING_POINTS)
      problem = $sformatf("ring_count %0d is above %0d", ring_count, MAX_RING_POINTS);
    if (problem == "") problem = read_list("ring_v", ring_count, grid);
    if (problem == "") problem = rising("ring_v", grid);
    for (int k = 0; k < ring_count && problem == ""; k++) ring_v[k] = grid[k];
    // A bench that runs only some bands gives only their tables. Reading another band stops
    // the run.
    for (int band = 0; band < 8 && problem == ""; band++) begin
      ring_known[band] = values.exists($sformatf("ring_f_%0d_0", band));
      if (!ring_known[band]) continue;
      problem = read_list($sformatf("ring_f_%0d", band), ring_count, column);
      for (int k = 0; k < ring_count && problem == ""; k++) ring_f[band][k] = column[k];
    end
    if (problem == "" && ring_known.sum() with (int'(item)) == 0) problem = "no ring table";
    if (problem != "") return problem;
    begin
      real range_low;
      real range_high;
      control_range(range_low, range_high);
      ring_ceiling = range_high > ring_v[ring_count - 1] ? range_high : ring_v[ring_count - 1];
    end

    problem = read_count("psr_count", count);
    if (problem == "") problem = read_list("psr_f", count, psr_f);
    if (problem == "") problem = read_list("psr_mag", count, psr_mag);
    if (problem == "") problem = read_list("psr_phase", count, psr_phase);
    if (problem == "") problem = rising("psr_f", psr_f);
    if (problem != "") return problem;
    foreach (psr_f[k])
      if (psr_f[k] <= 0 || psr_mag[k] <= 0) return $sformatf("psr point %0d is not positive", k);
    if (values.exists("ctrl_mag_0")) begin
      problem = read_list("ctrl_mag", count, ctrl_mag);
      if (problem == "") problem = read_list("ctrl_phase", count, ctrl_phase);
      if (problem != "") return problem;
    end

    return read_list("icp_ratio", 4, icp_ratio);
  endfunction

  // TABLES

  // Index k of the grid segment [grid[k], grid[k + 1]] that holds x, clamped to the ends
  function automatic int segment(const ref real grid[$], input real x);
    int low = 0;
    int high = grid.size() - 1;
    int middle;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (x < grid[middle]) high = middle;
      else low = middle;
    end
    return low;
  endfunction

  function automatic real interpolate(const ref real grid[$], const ref real column[$], input real x);
    int k;
    if (x <= grid[0]) return column[0];
    if (x >= grid[grid.size() - 1]) return column[column.size() - 1];
    k = segment(grid, x);
    return column[k] + (column[k + 1] - column[k]) * (x - grid[k]) / (grid[k + 1] - grid[k]);
  endfunction

  function automatic real pump_up_at(real vctrl);
    return interpolate(pump_v, pump_up, vctrl);
  endfunction

  function automatic real pump_dn_at(real vctrl);
    return interpolate(pump_v, pump_dn, vctrl);
  endfunction

  // The ring stalls on every segment that has a stalled end. Beyond the grid the end segment
  // goes on as a straight line, down to 0 below it and up to the top of the control range
  // above it, where the ring is held: nothing above that was measured.
  function automatic real ring_table(int band, real vctrl);
    int low = 0;
    int high = ring_count - 1;
    int middle;
    real f;
    if (!ring_known[band]) $fatal(1, "band %0d has no ring table", band);
    if (vctrl > ring_ceiling) vctrl = ring_ceiling;
    if (vctrl <= ring_v[0]) high = 1;
    else if (vctrl >= ring_v[high]) low = high - 1;
    else
      while (high - low > 1) begin
        middle = (low + high) / 2;
        if (vctrl < ring_v[middle]) high = middle;
        else low = middle;
      end
    if (ring_f[band][low] <= 0 || ring_f[band][high] <= 0) return 0.0;
    f = ring_f[band][low] + (ring_f[band][high] - ring_f[band][low])
        * (vctrl - ring_v[low]) / (ring_v[high] - ring_v[low]);
    return f > 0 ? f : 0.0;
  endfunction

  // vctrl at which a band runs at the target frequency, nearest vmid where it crosses twice
  function automatic bit ring_lock_point(int band, real target, output real vctrl);
    real vmid = parameter_of("vmid");
    real low;
    real high;
    real guess;
    bit found = 0;
    if (!ring_known[band]) return 0;
    for (int k = 0; k + 1 < ring_count; k++) begin
      low = ring_f[band][k];
      high = ring_f[band][k + 1];
      if (low <= 0 || high <= 0 || low == high) continue;
      if ((target - low) * (target - high) > 0) continue;
      guess = ring_v[k] + (target - low) * (ring_v[k + 1] - ring_v[k]) / (high - low);
      if (!found || absolute(guess - vmid) < absolute(vctrl - vmid)) vctrl = guess;
      found = 1;
    end
    return found;
  endfunction

  // A complex table on the psr grid at a frequency: magnitude on log-log scales, phase on a
  // log frequency scale
  function automatic void table_at(const ref real magnitudes[$], const ref real phases[$],
                                   input real frequency, output real magnitude, output real phase);
    int k;
    int last = psr_f.size() - 1;
    real share;
    if (frequency <= psr_f[0]) begin
      magnitude = magnitudes[0];
      phase = phases[0];
    end else if (frequency >= psr_f[last]) begin
      magnitude = magnitudes[last];
      phase = phases[last];
    end else begin
      k = segment(psr_f, frequency);
      share = $ln(frequency / psr_f[k]) / $ln(psr_f[k + 1] / psr_f[k]);
      magnitude = magnitudes[k] * $pow(magnitudes[k + 1] / magnitudes[k], share);
      phase = phases[k] + (phases[k + 1] - phases[k]) * share;
    end
  endfunction

  // vs over vdd
  function automatic void psr_at(real frequency, output real magnitude, output real phase);
    table_at(psr_mag, psr_phase, frequency, magnitude, phase);
  endfunction

  // vctrl over vdd, with the pump off
  function automatic void ctrl_at(real frequency, output real magnitude, output real phase);
    if (ctrl_mag.size() == 0) $fatal(1, "the parameters give no vdd-to-vctrl coupling");
    table_at(ctrl_mag, ctrl_phase, frequency, magnitude, phase);
  endfunction

  // vctrl span around vmid where up and dn both stay within 10% of their vmid values
  function automatic void control_range(output real low, output real high);
    real vmid = parameter_of("vmid");
    real up_mid = pump_up_at(vmid);
    real dn_mid = pump_dn_at(vmid);
    low = vmid;
    while (low > pump_v[0] && inside_range(low - 1e-3, up_mid, dn_mid)) low -= 1e-3;
    high = vmid;
    while (high < pump_v[pump_v.size() - 1] && inside_range(high + 1e-3, up_mid, dn_mid)) high += 1e-3;
  endfunction

  function automatic bit inside_range(real vctrl, real up_mid, real dn_mid);
    return absolute(pump_up_at(vctrl) - up_mid) <= 0.1 * up_mid
        && absolute(pump_dn_at(vctrl) - dn_mid) <= 0.1 * dn_mid;
  endfunction

  // WAVEFORMS

  function automatic real value_at(waveform_t wave, real t);
    real elapsed = t - wave.origin;
    real result = wave.offset + wave.slope * elapsed;
    for (int k = 0; k < 3; k++)
      if (wave.amplitude[k] != 0) result += wave.amplitude[k] * $exp(wave.rate[k] * elapsed);
    return result;
  endfunction

  function automatic waveform_t constant(real level, real t);
    waveform_t wave;
    wave.origin = t;
    wave.offset = level;
    wave.slope = 0;
    wave.amplitude = '{0.0, 0.0, 0.0};
    wave.rate = '{0.0, 0.0, 0.0};
    return wave;
  endfunction

  // The same waveform with its origin moved to t
  function automatic waveform_t rebase(waveform_t wave, real t);
    real elapsed = t - wave.origin;
    waveform_t moved = wave;
    moved.origin = t;
    moved.offset = wave.offset + wave.slope * elapsed;
    for (int k = 0; k < 3; k++) moved.amplitude[k] = wave.amplitude[k] * $exp(wave.rate[k] * elapsed);
    return moved;
  endfunction

  function automatic real supply_deviation(real amplitude, real frequency, real t);
    return amplitude * $sin(2 * PI * frequency * t);
  endfunction

endpackage
