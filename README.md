# Bervane

Bervane is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a 40 MHz
reference by N = 12 to 16 and delivers eight phases at 480 to 640 MHz to the samplers of a
quarter-rate, phase-averaging receiver. The ring oscillator is fed from a replica regulator
whose reference is the loop-filter voltage, so supply ripple reaches the ring only through the
regulator's rejection. Every analog block is a hand-written ngspice subcircuit on the kit's
devices, with res_high_po and cap_mim_m3_1 as the passives.

```
 ref ─► pfd ─up/dn─► cp ─► lpf ──vctrl──► regulator ──vs──► ring_core ─p0..p7─► 8 × phase_buffer ─► 8 × sampler_load
         ▲           ▲ hold, icp             ▲ band           ▲ band, kick          │ (out0)
         │           vmid                                                          ▼
         └──── fb ◄── swallow (M, A) ◄── mc/out ──► prescaler (4/5, TSPC) ◄────────┘
 bias (constant gm) ─► cp, regulator, vmid            logic at 40 MHz ─► pd, hold, kick, band, m4, a, icp
```

This is the first closed loop. Every block is a first-cut transistor circuit, the loop locks
at every corner, and nothing is drawn yet. The control logic and the model are not built, so
their outputs (pd, hold, kick, band, m4, a, icp) are preset levels fed through 1 kΩ in the
benches.

## Results

Every figure below comes from the schematic (no layout exists yet), from the bench named, at
the corner named, in the run named. tt is 1.8 V and 25 °C, ss is 1.71 V and 125 °C with high
resistors and capacitors, ff is 1.89 V and -40 °C with low ones. Every figure in the table
is from one run, "CI 2026-12-20": `bash .ci/run` on a clean clone with an empty HOME, whose
whole `signoff run` of signoff/bervane.toml took 49 min 57 s and ended SIGNOFF OPEN (13 of
29 rows met, the other 16 on the pending list). A second such run after a change to the
benches' end-of-run check gave the same figures in 51 min 55 s.

| row | figure | limit | tt | ss | ff | bench | source |
|---|---|---|---|---|---|---|---|
| band_low | lowest frequency of some band over the control range | ≤ 480 MHz | 0 | 0 | 0 | bands | schematic |
| band_high | highest frequency of some band | ≥ 640 MHz | 1467 | 1133 | 1804 | bands | schematic |
| band_overlap | smallest overlap of adjacent bands | ≥ 10 % | 100 | 100 | 100 | bands | schematic |
| (none) | band 0 / band 7 at vmid | | 412 / 722 MHz | 319 / 567 MHz | 564 / 987 MHz | bands | schematic |
| (none) | Kn at vmid over the eight bands | plan: 1.1 to 1.8 /V | 2.48 to 2.57 | 2.24 to 2.39 | 2.45 to 2.49 | bands | schematic |
| supply_rejection | worst rejection, 100 kHz to 100 MHz | ≤ -35 dB | -46.0 | -42.0 | -46.5 | psr | schematic |
| supply_rejection_mismatch | the same over 30 mismatch seeds at tt | ≤ -35 dB | -47.8 to -43.3 | | | psr | schematic |
| output_pole | regulator output pole | ≥ 25 MHz | 30.9 | 27.5 | 39.0 | psr | schematic |
| ring_startup | lowest ring frequency 1 µs after the power-up state, bands 0 and 7 and the latched state | ≥ 300 MHz | 411.7 | 323.1 | 562.8 | startup | schematic |
| hold_settling | vctrl from vmid at the first band count | ≤ 10 mV | 1.07 | 2.09 | 0.20 | hold | schematic |
| divider_margin | top clock that every N divides, over band 7 at vctrl = vdd | ≥ 1.1 | ≥ 2.0 | ≥ 2.0 | ≥ 2.0 | divider | schematic (the search stops at 2.0) |
| lock_typical | phase error over the last ten of 80 cycles, N = 16 | ≤ 100 ps | 14.1 | | | loop | schematic, fitted ring and divider |
| lock_all_corners | the same at every corner | ≤ 100 ps | 14.1 | 26.9 | 11.0 | loop | schematic, fitted ring and divider |
| lock_step | phase error at the start of the run | ≥ 500 ps | 913 | 1290 | 964 | loop | schematic, fitted ring and divider |
| (none) | cycles until the error stays within 100 ps | | 8 | 8 | 28 | loop | schematic, fitted ring and divider |
| (none) | ten cycles on transistors alone: ring cycles per reference cycle, error first to last | 16 | 16, -1051 to +60 ps | 16, -1940 to +174 ps | 16, -1051 to +12 ps | loop | schematic |
| power | supply power at 640 MHz in lock | ≤ 14 mW at tt | 4.21 | 4.28 | 4.61 | loop | schematic |
| power_stretch | the same, stretch goal | ≤ 9 mW at tt | 4.21 | | | loop | schematic |
| (none) | divider power in band 7 at vctrl = vdd | | 69 µW | 64 µW | 74 µW | divider | schematic |
| (none) | CPU time of the loop bench | | 1195 s | 1188 s | 1314 s | loop | |

The loop locked in band 5 at tt, band 7 at ss and band 1 at ff, with vctrl 4 mV, 57 mV and
10 mV above vmid. Rows not met or not built, with their reasons, are in signoff/pending;
none of the rows that have a bench is unmet.

![Lock transient at tt](doc/plots/lock_tt.png)

The lock transient above is from `signoff sim signoff/bervane.toml loop --corner tt` on the
schematic (same figures as the CI run): the settling run with the fitted ring and divider,
and the ten cycles with every block on transistors, which follow it.

![Tuning curves at tt](doc/plots/tuning_tt.png)

The tuning curves are a sweep of vctrl in every band at tt on the schematic (regulator,
ring, buffers and loads), made by scripts/plots.py on the header and cells of that loop run.

Not run or not built yet: the model (ripple and random jitter, bandwidth, peaking, lock time,
agreement), the spacing bench (phase spacing and duty cycle over mismatch), the pump bench
(reference spur), the control logic and its flow, the ring core's layout, and the four planted
faults. Each is a row of signoff/pending, which CI prints.

## Commands

On a fresh machine with the tools below, from the repository's root, the main job, the
closed loop at the typical corner (about 20 minutes), is

    make loop

which runs `signoff sim signoff/bervane.toml loop --corner tt` and prints the loop's figures,
and the tests of the measurement code (under a second) are

    make test

`bash .ci/run` installs what CI needs and runs its test command, `make ci`: the tests, then
the whole `signoff run` of signoff/bervane.toml, then the pending list. One bench at one
corner is `signoff sim signoff/bervane.toml BENCH --corner tt`, and `make plots` remakes the
two plots in doc/plots.

## Tools

- ngspice 45 and the sky130A PDK under $PDK_ROOT (the combined model library is included
  section by section).
- Python 3 with NumPy; matplotlib only for `make plots`.
- `signoff`, the project's sign-off command. It runs every bench at tt, ss and ff and holds
  each figure to the specification's limits in signoff/bervane.limits.toml. Its last line is
  the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  failed is on signoff/pending.

## The loop bench

A whole transistor loop of about 770 devices takes 112 s of CPU for three reference cycles at
ss, so the 80-cycle run would take about 50 minutes a corner. The loop bench therefore uses
the two-run form:

1. The band is found by a binary search at vmid, as the logic will do it, with the pump's hold
   buffer driving vctrl. vctrl is then preset by a secant search on the whole transistor core
   until it lies within 1 mV of the value that gives 640 MHz at N = 16.
2. The settling run keeps the bias, detector, pump, filter and regulator on transistors and
   replaces the ring, buffers and divider by a fitted oscillator and divider: the ring's
   frequency against vs comes from the search runs above, its current against vs from two
   runs of the ring with its buffers and loads at held vs. The fitted ring's own lock point is
   found first, and the reference is then shifted 1 ns after an fb edge. The run lasts 80
   reference cycles with trap and a step of at most 30 ps. lock_error_ps, step_ps and
   cycles_to_lock come from this run.
3. Ten reference cycles on transistors alone start at the preset vctrl with the reference
   shifted 1 ns after the first fb edge. The bench fails unless every reference cycle holds
   16 ring cycles and the pump's first response moves vctrl the way that removes the error.
   power_mw comes from this run.

## Layout of the tree

| path | contents |
|---|---|
| circuits/ | one leaf cell a file, and bervane_core, the analog top that benches include |
| benches/ | the bench scripts that signoff runs and their library |
| benches/decks/loop_behavioural.sp | the behavioural loop that set the first Icp, R, C1 and C2 |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code (`make test`) |
| doc/ | design review, logic rules, design notes and plots |
| scripts/plots.py | makes doc/plots/lock_tt.png from the loop bench's run folder at tt, and doc/plots/tuning_tt.png from its own sweep on that run's header and cells (`make plots`) |
