// Ring oscillator: frequency from the band tables at the regulator's operating point.
`timescale 1ps/1fs

module ring_model (
  input  logic                 start,
  input  model_pkg::waveform_t operating,     // in vctrl terms
  input  int                   revision,
  input  real                  vs_amplitude,  // V
  input  real                  vs_phase,      // rad
  input  real                  ripple_frequency,
  input  real                  load_ripple,   // V on vdd through the ring's load
  input  real                  ctrl_ripple,   // V on vdd through vctrl
  input  logic [2:0]           band,
  input  logic                 kick,
  input  logic                 pd,
  input  int                   n,
  input  logic                 locked,
  input  real                  start_phase,   // cycles, 0 to 1
  input  real                  cap,           // largest frequency over N fref, 0 for none
  input  real                  scale,
  input  real                  offset,        // V added to vctrl
  input  real                  drift,         // relative change per second after lock
  output logic                 clock
);
  import model_pkg::*;

  localparam real STEP = 0.5e-9;      // longest quadrature piece
  localparam real HORIZON = 20e-9;    // look-ahead before a stalled or slow ring is looked at again
  localparam real TOLERANCE = 1e-9;   // cycles

  // Gauss-Legendre, three points on [-1, 1]
  localparam real NODE[3] = '{-0.7745966692414834, 0.0, 0.7745966692414834};
  localparam real WEIGHT[3] = '{0.5555555555555556, 0.8888888888888888, 0.5555555555555556};

  localparam real SLOPE_SPAN = 5e-3;   // V either side of the point for the local ring gain

  real fref;
  real kvs;
  real load_amplitude = 0;            // Hz
  real load_phase = 0;                // rad
  real ctrl_amplitude = 0;            // V in vctrl terms, past the regulator's pole
  real ctrl_phase = 0;                // rad
  logic ready = 0;

  // STATE IN USE
  waveform_t wave;
  int band_used;
  bit held;
  real target_used;
  real cap_used;
  real scale_used;
  real offset_used;
  real drift_used;
  real drift_origin = -1;

  real known_time;    // phase is known up to here
  real phase;         // cycles, 0 to 1
  real next_phase;    // 0.5 or 1
  int generation = 0;

  initial begin
    clock = 0;
    wait (start);
    fref = parameter_of("fref");
    kvs = parameter_of("kvs");
    paths();
    phase = start_phase - $floor(start_phase);
    next_phase = phase < 0.5 ? 0.5 : 1.0;
    clock = phase < 0.5;
    known_time = seconds($realtime);
    take_inputs();
    ready = 1;
    plan();
  end

  // SUPPLY PATHS BESIDE VS
  // The ring's load follows vdd at once and through one pole. vdd's share of vctrl reaches
  // the ring through the regulator's pole and the band's local gain.
  function automatic void paths();
    real ratio;
    real magnitude;
    real angle;
    real slow;
    real in_phase;
    real quadrature;
    if (load_ripple != 0) begin
      ratio = ripple_frequency / parameter_of("kvdd_pole");
      slow = parameter_of("kvdd_slow") / (1 + ratio * ratio);
      in_phase = parameter_of("kvdd") + slow;
      quadrature = -slow * ratio;
      load_amplitude = load_ripple * $sqrt(in_phase * in_phase + quadrature * quadrature);
      load_phase = $atan2(quadrature, in_phase);
    end
    if (ctrl_ripple != 0) begin
      ctrl_at(ripple_frequency, magnitude, angle);
      ratio = ripple_frequency / parameter_of("reg_pole");
      ctrl_amplitude = ctrl_ripple * magnitude / $sqrt(1 + ratio * ratio);
      ctrl_phase = angle - $atan(ratio);
    end
  endfunction

  // FREQUENCY
  function automatic real frequency_at(real t);
    real f;
    real level;
    real gain;
    if (held || !ring_known[band_used]) return 0;
    level = value_at(wave, t) + offset_used;
    f = ring_table(band_used, level);
    if (f <= 0) return 0;
    if (ctrl_amplitude != 0) begin
      gain = (ring_table(band_used, level + SLOPE_SPAN) - ring_table(band_used, level - SLOPE_SPAN))
             / (2 * SLOPE_SPAN);
      f += gain * ctrl_amplitude * $sin(2 * PI * ripple_frequency * t + ctrl_phase);
    end
    f *= scale_used;
    if (vs_amplitude != 0) f += kvs * vs_amplitude * $sin(2 * PI * ripple_frequency * t + vs_phase);
    if (load_amplitude != 0) f += load_amplitude * $sin(2 * PI * ripple_frequency * t + load_phase);
    if (drift_origin >= 0 && t > drift_origin) f = f * (1 + drift_used * (t - drift_origin));
    if (cap_used > 0 && f > cap_used * target_used) f = cap_used * target_used;
    return f > 0 ? f : 0;
  endfunction

  function automatic real piece(real low, real high);
    real middle = (low + high) / 2;
    real half = (high - low) / 2;
    real sum = 0;
    for (int k = 0; k < 3; k++) sum += WEIGHT[k] * frequency_at(middle + half * NODE[k]);
    return sum * half;
  endfunction

  function automatic real cycles_between(real low, real high);
    real sum = 0;
    real t = low;
    while (t < high) begin
      sum += piece(t, t + STEP < high ? t + STEP : high);
      t += STEP;
    end
    return sum;
  endfunction

  // EDGES
  function automatic void take_inputs();
    wave = operating;
    band_used = int'(band);
    held = kick || pd;
    target_used = n * fref;
    cap_used = cap;
    scale_used = scale;
    offset_used = offset;
    drift_used = drift;
  endfunction

  function automatic void toggle();
    phase = next_phase;
    clock = next_phase == 1.0;
    if (phase >= 1.0) phase = 0;
    next_phase = phase + 0.5;
  endfunction

  // Bring the phase up to t with the inputs in use until now.
  function automatic void advance(real t);
    if (t <= known_time) return;
    if (!held && !ring_known[band_used]) $fatal(1, "band %0d has no ring table", band_used);
    phase += cycles_between(known_time, t);
    known_time = t;
    if (phase >= next_phase - TOLERANCE) toggle();
  endfunction

  // Time at which the phase reaches next_phase, or the horizon if it does not get there
  function automatic real next_crossing(output bit is_edge);
    real need = next_phase - phase;
    real done = 0;
    real t = known_time;
    real f;
    real step;
    real part;
    real low;
    real high;
    real x;
    real error;
    is_edge = 0;
    while (t < known_time + HORIZON) begin
      f = frequency_at(t);
      step = f > 0 ? 1.2 * (need - done) / f + 1e-15 : STEP;
      if (step > STEP) step = STEP;
      part = piece(t, t + step);
      if (done + part >= need) begin
        low = t;
        high = t + step;
        x = t + step * (need - done) / part;
        for (int k = 0; k < 60; k++) begin
          error = piece(t, x) - (need - done);
          if (absolute(error) < TOLERANCE) break;
          if (error > 0) high = x;
          else low = x;
          f = frequency_at(x);
          x = f > 0 ? x - error / f : (low + high) / 2;
          if (x <= low || x >= high) x = (low + high) / 2;
        end
        is_edge = 1;
        return x;
      end
      done += part;
      t += step;
    end
    return t;
  endfunction

  task automatic plan();
    bit is_edge;
    real when;
    generation++;
    if (held) return;
    when = next_crossing(is_edge);
    arm(when, is_edge, generation);
  endtask

  task automatic arm(real when, bit is_edge, int mine);
    fork begin
      #(when / PS - $realtime);
      if (mine == generation) wake(when, is_edge);
    end join_none
  endtask

  task automatic wake(real when, bit is_edge);
    if (is_edge) begin
      known_time = when;
      toggle();
    end else advance(when);
    plan();
  endtask

  // INPUT CHANGES
  always @(revision, band, kick, pd, n, cap, scale, offset, drift) if (ready) begin
    advance(seconds($realtime));
    take_inputs();
    plan();
  end

  always @(posedge locked) if (ready && drift_origin < 0) begin
    advance(seconds($realtime));
    drift_origin = seconds($realtime);
    plan();
  end

endmodule
