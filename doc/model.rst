Loop model
==========

The model is a real-number SystemVerilog copy of the loop, one module for each analog block,
wired around the unchanged control logic (bervane_logic). It runs in Verilator 5 with
``--binary --timing``, a timescale of 1ps/1fs and real-valued delays, so every edge falls at
its own time to the femtosecond. The blocks take their parameters from a text file of
"name value" lines that benches/benchlib/svmodel.py writes from the corner's measured
parameters (the keys of the model parameter file). A block never reads a value that the file
does not give, and a missing or garbled line stops the run.

Blocks
------

Between events every voltage is a closed-form waveform, an offset and a slope plus up to three
decaying exponentials. A block that changes a waveform hands the new one on, and the next
block takes it from the value reached at that instant, so nothing is sampled on a time step.

================  =============================================================================
module            behaviour
================  =============================================================================
pfd_model         up rises pfd_delay after a ref rising edge and dn pfd_fb_delay after an fb
                  rising edge. Once both are high they fall together after pfd_reset. The
                  delays move by pfd_sens and pfd_fb_sens times the supply deviation.
                  pfd_delay is the turn-on of the up current timed at a 1.5 ns lead, and
                  pfd_fb_delay is set so that the model delivers no charge at the static
                  offset that the detector and pump show near lock (fb 40 ps either side
                  of ref, at vmid): pfd_delay - (1 - Idn/Iup) pfd_reset - offset. The
                  measured turn-on of the dn current is kept as pfd_fb_turn_on.
pump_model        I = k (up Iup(vctrl) (1 + pump_up_sens dv) - dn Idn(vctrl) (1 + pump_dn_sens
                  dv)), with Iup and Idn interpolated in the pump tables and k = icp_ratio(icp).
                  The current is taken at each PFD edge and held until the next one. It is
                  zero in hold and in pd.
filter_model      C2 at vctrl, R in series with C1. With the pump alone the charge on
                  C1 + C2 ramps with I, and vctrl - c1 relaxes with R C1 C2 / (C1 + C2) towards
                  I R C1 / (C1 + C2). In hold the buffer drives C1 from vmid through hold_r_c1
                  and vctrl through hold_r_vctrl, but its current is limited to
                  hold_slew (C1 + C2): while (vmid - c1) / hold_r_c1 + (vmid - vctrl) /
                  hold_r_vctrl asks for more, both nodes move towards vmid at hold_slew. Once
                  the demand falls to that limit the two resistances take over, which gives two
                  real modes. The hold drive starts hold_start after pd falls.
regulator_model   The ring's operating point follows vctrl through one pole at reg_pole, mode by
                  mode. The supply tone reaches vs as psr_mag and psr_phase at the tone's
                  frequency, interpolated on log scales.
ring_model        f = F_band(v + offset) scale + kvs vs_ripple, from the band tables by linear
                  interpolation. A table segment with a stalled end gives 0. Beyond the grid
                  the end segments go on as straight lines, down to 0 below it and up to the
                  top of the control range above it, where the ring is held. A file may give
                  only some bands; using another stops the run. The ring is held still while
                  kick or pd is high, and its phase is integrated between its own edges.
buffer_model      out0 follows the ring after buf_delay + buf_sens dv.
divider_model     fb rises div_delay + div_sens dv after every Nth out0 rising edge, with
                  N = 4 (3 + m4) + a loaded at each wrap, and falls half a count later.
span_model        span_low is high while vctrl lies below vmid - span_below and span_high while
                  it lies above vmid + span_above; both are low in pd. The thresholds come from
                  the parameter file, or the logic bench gives the span monitor's figures at
                  the corner.
bervane_model     The blocks around bervane_logic, with the supply tone routed to each path.
================  =============================================================================

The ring finds its next edge by integrating its frequency in pieces of at most 0.5 ns with
three-point Gauss-Legendre quadrature and solving for the crossing by Newton steps to 1e-9
cycles. Any input change first brings the phase up to that instant with the old inputs. We
ran the step scenario (40 cycles after a 1 ns step, unit test parameters) in this build and
in one with five-point quadrature, 0.05 ns pieces and a tolerance of 1e-13 cycles, and every
fb edge agreed within the 1 fs time resolution.

The control range that the lock assertion uses is the span around vmid where both pump
currents stay within 10% of their vmid values, taken from the pump tables.

The hold parameters come from the hold bench's deck, run by the model bench at its corner.
hold_slew is c1's rate between 20% and 60% of its last value, and hold_start is where that
line leaves c1's starting level, less the 110 ps before pd falls. hold_r_c1, hold_r_vctrl and
vmid are fitted by least squares to both nodes from where c1 first reaches 99% of its end. The
bench stops when the fitted vctrl misses the transistors' at the first band count (1.7 µs) by
more than 1 mV. vctrl has its own switch, a sixth the width of c1's, so it gets its own
resistance.

Assertions
----------

* up and dn overlap for no longer than pfd_reset plus 5 ps.
* While locked is high, vctrl lies inside the control range at every reference edge.
* Every fb cycle holds N out0 rising edges, once N has been steady since 5 ns before the
  cycle started.

A failed assertion stops the simulation, and svmodel.py raises.

Scenarios
---------

The harness (model_harness) picks its scenario with ``+scenario`` and reads the parameter file
named by ``+parameters``. Times are in seconds. Every run ends with an ``end`` line, and a run
that passes ``+timeout`` (100 µs by default) in simulated time fails.

==========  =====================================================  ================================
scenario    plusargs                                               prints
==========  =====================================================  ================================
step        band, n, vctrl, first_fb, shift, cycles, aligned,      ``edge`` time and fb minus ref
            jump                                                   for each reference edge
cold        n, lock_hold (2 µs), length, bus                       ``release``, a ``logic`` line at
                                                                   each output change, then
                                                                   ``cold`` (lock time, lock flag
                                                                   time, band) or ``unlocked``;
                                                                   with warm and warm_delay, a
                                                                   second parameter file replaces
                                                                   the first that long after the
                                                                   first lock (the filter keeps
                                                                   its R and C) and ``warm`` says
                                                                   when
ripple      amplitude, frequency, settle, periods (1), n (16),     ``preset`` band and vctrl, then
            band, paths (31)                                       ``ripple`` peak-to-peak TIE,
                                                                   window and out0 edge count
filter      vctrl, c1, current, duration, hold, samples            ``filter`` time, vctrl and c1
==========  =====================================================  ================================

* step runs without the logic at icp code 1 and hold 0. vctrl, c1 and the regulator start at
  the given vctrl, and the ring's phase and the divider's count are set so that the first fb
  edge falls at first_fb. The reference's first rising edge comes shift later, and each
  reference edge is paired with the nearer fb edge. With aligned, reference edges from that
  one on come jump later still, so the loop runs in lock for aligned edges before its step.
  This is the model half of the agreement with the transistor loop.
* cold resets the logic, writes DIV for N (and reads it back) and then CTRL.enable, with
  every capacitor discharged. Lock time runs from pd release to the reference edge at which the phase error
  last enters ±100 ps. The run ends once locked has stayed high for lock_hold, and fails if
  that never happens. With length it runs for that long after pd release and may end
  unlocked.
* ripple presets the loop in lock at N (band given, or the band whose lock point lies nearest
  vmid) and applies a sine of the given amplitude to vdd from t = 0. After settle it measures
  the time interval error of out0 against an ideal N fref clock over whole ripple periods.
  paths is a mask of the tone's paths: 1 ring through the regulator, 2 buffer, 4 divider,
  8 PFD, 16 pump.
* filter drives the filter alone, for its unit test.

Hooks for the logic bench
-------------------------

The hooks act in every scenario.

==============  ====================================================================
plusarg         effect
==============  ====================================================================
ring_cap        caps the ring frequency at this share of N fref (0 for no cap)
ring_scale      multiplies the ring frequency
ring_offset     adds this many volts to the ring's vctrl before the table lookup
ring_drift      after locked first rises, scales the frequency by 1 + ring_drift t
                (per second)
bus             names a file of "time address data" lines, times in seconds from the
                DIV write that follows reset. It replaces the harness's CTRL.enable
                write, which the file must then hold.
==============  ====================================================================

Build and cost
--------------

svmodel.Model builds the model once in a folder that the caller gives, with the RTL in rtl/
when bervane_logic.sv is there. Without it only step, ripple and filter can run, and cold
raises. Everything is compiled at -O0 into one file beside Verilator's runtime, on two build
jobs. On this machine, with the other jobs sharing its eight cores (load about 8), split
output took 37 s of CPU against 20 s and -O1 took 29 s, while -O0 runs every scenario in
under a second.

The figures below come from one run of svmodel.Model on the unit test parameters, with the
RTL built in.

=====================================  =========  ==========
run                                    CPU (s)    wall (s)
=====================================  =========  ==========
build                                  19.4       16.3
step, 24 reference cycles              0.04       0.05
cold, N = 12                           0.35       0.35
cold, N = 16                           0.39       0.40
ripple, 100 kHz, 5 µs and one period   0.74       0.77
ripple, 20 MHz, 2 µs and ten periods   0.13       0.13
filter                                 0.01       0.01
=====================================  =========  ==========
