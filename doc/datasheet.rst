Bervane datasheet
=================

Bervane is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a 40 MHz
reference by N = 12 to 16 and delivers eight phases, 45 degrees apart, at 480 to 640 MHz to
the clock inputs of a quarter-rate, phase-averaging receiver's samplers. The ring oscillator
runs from a replica regulator whose reference is the loop-filter voltage, and each phase
buffer's input stage runs from a copy of the ring's supply, so supply ripple reaches the ring
mainly through the regulator's rejection. The loop calibrates itself: after
power-up it holds the filter at vmid, picks one of eight ring bands by a binary search on
fb counts, releases the loop and reports lock.

::

   ref ─► pfd ─up/dn─► cp ─► lpf ──vctrl──► regulator ──vs──► ring_core ─p0..p7─► 8 × phase_buffer ─► out0..out7
           ▲           ▲ hold, icp             ▲ band           ▲ band, kick          │ (tap0)
           │           vmid                                                          ▼
           └──── fb ◄── swallow (M, A) ◄── mc/out ──► prescaler (4/5, TSPC) ◄────────┘
   bias (vdd/7 over R's units; constant gm) ─► cp, regulator, vmid    logic ─► pd, hold, kick, band, m4, a, icp
   span_monitor (vctrl against vmid) ─► span_low, span_high ─► logic

The IP is two parts that are delivered together: the analog core (bervane_core, a SPICE
subcircuit of the kit's devices) and the control logic (bervane_logic, synthesisable
SystemVerilog for sky130_fd_sc_hd).

Operating conditions
--------------------

=====================  ====================================================================
supply                 1.8 V ± 5 % on vdd, one supply for the analog core and the logic
temperature            -40 to 125 °C
reference              40 MHz square wave at vdd levels (ref); it also clocks the logic (clk)
division               N = 4 M + A, M = 3 or 4, A = 0 to 3, so N = 12 to 16
output frequency       N × 40 MHz, 480 to 640 MHz
output load            one receiver sampler clock input (a StrongARM tail and precharge
                       devices) and 10 fF of route on each of out0 to out7
=====================  ====================================================================

Ports
-----

Analog core (bervane_core):

==========  =========  ==============================================================
port        direction  function
==========  =========  ==============================================================
vdd, vss    supply     1.8 V supply and ground
ref         in         40 MHz reference, through the detector's input buffer
out0..out7  out        the eight phases, out_k k × T/8 after out0, rail to rail on vdd
pd          in         power-down of the bias, the regulator (which takes the ring's supply)
                       and the phase buffers, whose outputs park low
hold        in         pump off and vctrl held at vmid, from the logic
kick        in         holds the ring in its differential start state, from the logic
band0..2    in         ring band, from the logic
icp0, icp1  in         pump current trim, from the logic
m4, a0, a1  in         division ratio, from the logic
fb          out        divider output to the logic's fb counter
vctrl, vs   analog     filter voltage and ring supply, brought out for test only
span_low,   out        vctrl below vmid - 42 mV or above vmid + 150 mV (at tt), from two
span_high              comparators, to the logic's span inputs; low in power-down
==========  =========  ==============================================================

Control logic (bervane_logic):

========================  =========  ==================================================
port                      direction  function
========================  =========  ==================================================
clk                       in         the 40 MHz reference
rst_n                     in         asynchronous reset, active low
fb                        in         divider output, a clock of its own
addr[2:0], wdata[7:0],    in         register bus, synchronous to clk
we
rdata[7:0]                out        register read data
pd, hold, kick,           out        to the analog core, each from a flop
band[2:0], m4, a[1:0],
icp[1:0]
span_low, span_high       in         the span monitor's outputs, synchronised by two flops
locked, cal_fail, lol,    out        status, also in the STATUS register
span_exit
========================  =========  ==================================================

Registers
---------

The bus is synchronous to clk. A register is written when we is high at a rising clk edge,
and rdata reads the register at addr combinationally. wdata bits 7 to 4 are ignored.

=======  ======  ======================================================  ===============
address  name    fields                                                  reset
=======  ======  ======================================================  ===============
0        CTRL    [0] enable, [1] restart (reads 0), [2] band_override,   0
                 [3] hold_force
1        DIV     [0] m4, [2:1] a; N = 4 (3 + m4) + a                     m4 = 1, a = 0
                                                                         (N = 16)
2        BAND    [2:0] override band on write, band in use on read       0
3        ICP     [1:0] pump current 0.75, 1, 1.25, 1.5 × Icp             1
4        STATUS  [0] locked, [1] cal_fail, [2] lol, [3] div_error,       0
                 [6:4] state, [7] span_exit
5 to 7   none    read 0
=======  ======  ======================================================  ===============

A DIV write that gives N outside 12 to 16 is refused and sets div_error. lol, div_error and
span_exit are sticky and are cleared by any write to STATUS. span_exit is set in LOCKED when
either span monitor output is high: vctrl has left the band's usable span (within the
monitor's thresholds), and the receiver may ask for a new search (restart) in an idle gap.
Icp is vdd / 7 over seven units of the filter's resistor, times two, so Icp × R is 2 vdd / 49
(72 mV at 1.8 V) at every process, temperature and passives corner; Icp is 17.4 µA at tt. The
benches and the model run at the ICP reset code.

Modes
-----

=========  =====  ==========================================================================
state      code   behaviour
=========  =====  ==========================================================================
OFF        0      pd, hold and kick asserted; the bias, regulator, ring and phase buffers
                  are off and out0 to out7 are low
POWER      1      bias and regulator start while the hold buffer brings vctrl and C1 to
                  vmid, 60 cycles (1.5 µs)
PRECHARGE  2      the same before every later search, 60 cycles
SEARCH     3      vctrl held at vmid; three steps of 8 settling and 32 counting cycles pick
                  the band (3 µs)
ACQUIRE    4      hold released; lock is declared after four good 32-cycle windows; after
                  512 cycles a second search, then CAL_FAIL
LOCKED     5      lock and slip detection run; a loss of lock sets lol and starts a new
                  search through PRECHARGE; vctrl leaving its span sets span_exit
CAL_FAIL   6      vctrl held at vmid in the last band, cal_fail set; left by restart or a
                  DIV write
=========  =====  ==========================================================================

Setting enable starts the sequence from OFF. A DIV write that changes N, a restart or a loss
of lock goes through PRECHARGE to a new search. band_override makes SEARCH take the BAND
register's value. hold_force holds vctrl at vmid in every state, which opens the loop.
vmid, the search and hold level, is an lvt NMOS diode at the ring's device length in moderate
inversion over a drop of vdd / 7, so that it follows band 0's 300 MHz point with process: 0.959 V
at tt and 0.955 V at ss (bands bench runs, design note Search level).
doc/logic.rst describes the sequencer, the lock rules and the logic's own tests.

Performance
-----------

Every figure below comes from one run, the CI run of 2026-12-22 on 80d3e0b (`bash .ci/run`
on a clean clone), unless its line says otherwise. tt is 1.8 V and 25 °C; ss is 1.71 V and
125 °C with high resistors and capacitors; ff is 1.89 V and -40 °C with low ones. The
source column says what was simulated: the ring core is always its Magic extraction
(capacitance only) and the other analog blocks are schematics with estimated wire loads;
"model" is the real-number model on parameters that the same bench simulated at that corner.

================================  ==========  =================  ========  ========  ========  ========================================
row                               limit       figure             tt        ss        ff        source
================================  ==========  =================  ========  ========  ========  ========================================
band_low                          ≤ 480       MHz                227.8     159.0     327.1     bands bench, transistors
band_high                         ≥ 640       MHz                988       657       1387      bands bench, transistors
band_overlap                      ≥ 10        %                  92.3      89.5      92.2      bands bench, transistors
supply_rejection                  ≤ -35       dB                 -43.2     -36.1     -46.8     psr bench, transistor .ac
supply_rejection_mismatch         ≤ -35       dB, 30 seeds       -42.2                         psr bench, transistor .ac
output_pole                       ≥ 25        MHz                32.1      29.0      41.4      psr bench, transistor .ac
phase_spacing                     ≤ 6         ps, 30 seeds       6.42                          spacing bench, transistors; **missed** (1)
duty_cycle                        ≤ 3         %, 30 seeds        1.40                          spacing bench, transistors
ring_startup                      ≥ 300       MHz                367.1     319.1     434.2     startup bench, transistors
hold_settling                     ≤ 10        mV                 1.42      2.51      0.22      hold bench, transistors
divider_margin                    ≥ 1.1                          2.00      2.00      2.00      divider bench, transistors
ripple_jitter                     ≤ 60        ps peak to peak    18.5      25.4      25.8      model
random_jitter                     ≤ 15        ps rms             6.13      7.04      5.31      model, estimate
bandwidth_low                     ≥ 1.2       MHz                1.92      1.38      2.15      model
bandwidth_high                    ≤ 3.6       MHz                1.99      1.51      2.43      model
peaking                           ≤ 2         dB                 1.25      1.23      1.47      model
lock_time                         ≤ 15        µs                 7.20      8.30      6.60      model
lock_typical, lock_all_corners    ≤ 100       ps                 7.0       18.5      8.3       loop bench, settling run
lock_step                         ≥ 500       ps                 1223      1083      1188      loop bench, settling run
model_agreement                   ≤ 20        %                  1.9       0.9       1.9       loop bench, model against transistors
power                             ≤ 14 at tt  mW                 10.47     10.71     11.19     loop bench, every block on transistors
================================  ==========  =================  ========  ========  ========  ========================================

- lock_time runs from pd release to the reference edge at which the phase error last enters
  ±100 ps, in the model at the worst N. The locked flag rises later, at the end of the
  fourth good 32-cycle window.
- The three rows over 30 seeds are mismatch runs at tt alone, each seed judged, the worst
  printed.
- The bands rows are judged on each band's usable span: vctrl inside the pump's control
  range where the ring runs and the loop gain Icp R Kn stays within 0.14 to 0.30.
- Random jitter and phase noise are estimates from simulated sensitivities (the ring's
  impulse sensitivity from charge kicks in one transient) and .noise of each source through
  the linear loop. ngspice's devices are silent in a transient, so no figure here is the
  jitter of a noiseless run.
- The loop bench runs in three parts: 80 reference cycles with the ring and divider replaced
  by an oscillator fitted to transistor runs at that corner (lock error and step); the same
  preset and step with every block on transistors for two periods of a ripple frequency near
  the loop bandwidth, at least 21 cycles (power, the count of 16 ring cycles a reference
  cycle, the sign of the correction, and the model's agreement); and that run again with
  20 mV of ripple on vdd, compared edge by edge with it over the second ripple period
  (ripple_transistor_ps, and ripple_agreement against the model's figure at that frequency).
- The phase spacing is the worst single cycle of 16 with the prescaler and counters running,
  untrimmed. (1) In the CI run of 2026-12-22 on 1d1b88c one seed of 30 read 6.42 ps and the
  others 1.08 to 5.87 ps (mean 3.71 ps), the same seed for seed in signoff sim of the bench on
  that tree; the row is on the pending list (doc/notes/phase-spacing-mismatch.md). The
  buffers' second stage at twice its width read 5.97 ps at worst in the CI run of 2026-12-22
  on fdf1461, but raised the ripple on transistors at tt from 35.5 to 46.2 ps, so it was
  not kept.
- Two rows are the project's own: ripple_agreement (at most 20 %) holds the model's ripple
  figure against the transistor loop with 20 mV on vdd near the loop bandwidth, and reads
  40.3, 4.9 and 8.3 % (missed at tt, on the pending list); standby_current (at most 10 µA,
  pd asserted with the reference running, samplers not counted) reads 0.98 and 4.76 µA at tt
  and ss, and 0.87 µA at ff in a run of the bench alone after a fix to the search level's
  power-down (the CI run found no operating point there). These figures hold once standby
  has settled. Just after pd rises the divider's floating nodes drift through mid-rail, and
  it draws more for some hundreds of microseconds at tt (Other figures, from runs of the
  standby deck outside the bench; design note "Standby current", pending row
  standby_divider_drift).
- The crossings of the specification's range are in the README (section Range) and on the
  pending list.

The logic:

==============================  =========  ======================================  ==================================
row                             limit      figure                                  source
==============================  =========  ======================================  ==================================
logic_bench                     0          5 failures (warming cases)              logic bench around the model; **missed**
logic_unreachable               ≥ 1        7 cases                                 logic bench around the model
logic_reset                     0          0 unknown outputs                       reset test in Icarus
flow_setup                      ≥ 0 ns     11.86 ns                                stock OpenROAD flow, routed
flow_hold                       ≥ 0 ns     0.099 ns                                stock OpenROAD flow, routed
flow_routing                    0          0 violations                            stock OpenROAD flow, routed
flow_derate                     ≥ 5 %      5.0 %                                   stock OpenROAD flow, read back
==============================  =========  ======================================  ==================================

The flow times the routed logic at the kit's ss_100C_1v60 and ff_n40C_1v95 libraries, which
lie beyond the project's corners in supply because the kit has no Liberty at 1.71 V and
1.89 V, on one nominal-RC extraction. fb is a second 40 MHz clock, asynchronous to the
reference.

Stretch rows
~~~~~~~~~~~~

Two rows are goals that gate nothing.

================  ==========  =========  =========  =========  ==========================================
row               limit       tt         ss         ff         source
================  ==========  =========  =========  =========  ==========================================
reference_spur    ≤ -35 dBc   -75.4      -87.1      -68.1      pump bench, transistors, with the ring's
                                                               gain and the regulator's response measured
power_stretch     ≤ 9 mW      10.47                            loop bench; **missed**
================  ==========  =========  =========  =========  ==========================================

The spur comes from the pump's event each reference cycle and is set by its first harmonic;
taken without the regulator's low-pass it reads -77.8, -81.3 and -75.8 dBc. Coupling from the
ring and the divider into vctrl is not in that bench (doc/notes/pump-spur.md). The 9 mW goal
was given up for phase spacing: the ring, regulator and buffers at twice their width added
about 4.2 mW, and the buffers' input stages about 0.6 mW more.

Other figures
~~~~~~~~~~~~~

==============================================  =========  =========  =========  =======================
figure                                          tt         ss         ff         source
==============================================  =========  =========  =========  =======================
band in lock at 640 MHz                         6          7          4          loop bench
Kn at that lock point (/V)                      2.75       2.09       3.08       loop bench
phase buffer delay against vdd (ps/mV)          0.070      0.112      0.063      model bench
divider delay against vdd (ps/mV)               0.124      0.147      0.070      model bench
worst ripple frequency (MHz)                    39.5       39.7       0.80       model
ripple on transistors at the loop's frequency   36.8       25.7       23.7       loop bench, ps
regulator output noise at 1 MHz (nV/√Hz)        6.7        8.2        5.8        model bench, .noise
standby current, pd asserted, settled (µA)      0.98       4.76       0.87       standby bench
divider current after pd rises, peak (µA)       38         21         not run    standby deck, 2026-12-21
cycles until the error stays within 100 ps      9          12         23         loop bench, settling run
==============================================  =========  =========  =========  =======================

Power and area
--------------

==========================================================  ==========  ==========  ==========
analog core at 640 MHz in lock, eight sampler loads         tt          ss          ff
==========================================================  ==========  ==========  ==========
supply power                                                10.47 mW    10.71 mW    11.19 mW
==========================================================  ==========  ==========  ==========

The analog figure is the supply power of the transistor run of the loop bench, every block
on transistors, averaged from its first to its last reference edge (83 reference periods
at tt from the preset, the 1 ns step among them). The logic reads 0.375 mW at the
larger of the flow's two corners (ss, 100 °C, 1.60 V and ff, -40 °C, 1.95 V),
from report_power on the routed logic with OpenSTA's default activity; it was not powered at
tt. With the larger logic figure the IP draws 10.9 mW at tt, against 14 mW.

======================================  ==================  ===========================================
area                                    figure              source
======================================  ==================  ===========================================
ring core (drawn)                       13,706 µm²          signoff lvs on the GDS, CI run
analog core (estimate)                  0.222 mm²           scripts/area_estimate.py 13706
logic                                   115.5 × 115.5 µm    flow bench, 5004 µm² of cells, 542 cells
======================================  ==================  ===========================================

The analog core's area is an estimate, not a layout. It counts every unit of every device of
the undrawn blocks with a margin around it and half again for wiring, and adds the drawn
ring core. The filter takes 0.087 mm², most of it C1's 88 MIM units of 30 × 30 µm. A MIM
capacitor sits between metal 3 and metal 4 and may be placed over other circuits, which the
estimate does not assume. The receiver's sampler loads are not counted.

Plots
-----

.. image:: plots/tuning_tt.png

The bands bench's sweep of vctrl in every band at tt (CI run); the usable spans are bold.

.. image:: plots/lock_tt.png

The loop bench at tt (CI run): the settling run, the run with every block on transistors,
and the model from the same preset and 1 ns step.

.. image:: plots/phase_noise_tt.png

The model bench's phase noise by source at tt (CI run), an estimate; 6.13 ps rms from 10 kHz
to 20 MHz.

.. image:: plots/ring_core_layout.png

The ring core's GDS from layout/ring_core.py: the band drivers at the left, eight stage
columns with the NMOS below and the PMOS above the phase bus.

Range
-----

The specification binds from -40 to 125 °C at 1.8 V ± 5 %. A second configuration,
signoff/bervane_range.toml, holds the band, regulator, start-up, hold, divider, model and loop
rows at three crossings of that range in CI: ss_cold (ss, 1.71 V, -40 °C, high passives),
ff_hot_low (ff, 1.71 V, 125 °C, low passives) and ss_hot_low_passives (ss, 1.71 V, 125 °C,
low passives). Its figures and misses are in the README (section Range) and on the pending
list. The fourth crossing (ff, 1.89 V, -40 °C, high passives) runs outside CI by
`make crossings`; doc/crossings.rst still holds its run of 2026-12-21 on the design before
the ring, regulator and buffers were doubled.

What was not run
----------------

- Layout of every block but the ring core; their areas are estimates, and their wire loads
  are estimates in the schematics.
- The resistive extraction of the ring core in CI; CI simulates its capacitance-only
  extraction, and ``make ring-rc`` (doc/notes/ring-rails.md) ran the spacing bench's nominal
  run on the resistive one outside CI.
- The crossings on this design (above).
- A noise transient: random jitter and phase noise are estimates.
- The reference's own phase noise, which is outside the IP.
- The logic at tt in the flow, and its gate-level simulation.
- The logic's bench runs on model parameters written from model bench runs of an earlier
  schematic ring (model/parameters); it was not rerun on this design's parameters.
