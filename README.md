# Bervane

Bervane is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a 40 MHz
reference by N = 12 to 16 and delivers eight phases at 480 to 640 MHz to the samplers of a
quarter-rate, phase-averaging receiver. The ring oscillator is fed from a replica regulator
whose reference is the loop-filter voltage, so supply ripple reaches the ring only through the
regulator's rejection. Every analog block is a hand-written ngspice subcircuit on the kit's
devices, with res_high_po and cap_mim_m3_1 as the passives. The control logic is synthesisable
SystemVerilog for sky130_fd_sc_hd, and a real-number SystemVerilog model of every block runs
around that same logic in Verilator.

```
 ref ─► pfd ─up/dn─► cp ─► lpf ──vctrl──► regulator ──vs──► ring_core ─p0..p7─► 8 × phase_buffer ─► 8 × sampler_load
         ▲           ▲ hold, icp             ▲ band           ▲ band, kick          │ (out0)
         │           vmid                                                          ▼
         └──── fb ◄── swallow (M, A) ◄── mc/out ──► prescaler (4/5, TSPC) ◄────────┘
 bias (constant gm) ─► cp, regulator, vmid            logic at 40 MHz ─► pd, hold, kick, band, m4, a, icp
```

The loop calibrates itself: the logic (rtl/, doc/logic.rst) powers the core up, holds vctrl
at vmid while a binary search picks the ring band, releases the loop, and declares lock from
a free-running count of reference minus fb edges. The model (model/, doc/model.rst) takes its
parameters from block simulations made in the same bench run at the same corner, and judges
ripple jitter, random jitter, bandwidth, peaking and lock time; the loop bench compares it
with the transistor loop. The ring core is drawn (layout/ring_core.py) and every bench
simulates its Magic extraction; the other analog blocks are still schematics.

## Results

Every figure in the table comes from one run, "CI 2026-12-21, final": `bash .ci/run` on a
clean clone with an empty HOME, which took 36 min 34 s on 8 cores (signoff's spec checks
1629 s, the planted faults 502 s); the run before it on the same benches and circuits gave
the same value for every row. It ended SIGNOFF OPEN with 23 of 29 rows met: the six
rows without a bench yet (phase_spacing, duty_cycle and the four flow rows) are on the
pending list, and the four planted faults were caught. tt is 1.8 V and 25 °C, ss is 1.71 V
and 125 °C with high resistors and capacitors, ff is 1.89 V and -40 °C with low ones. Every
bench simulates the ring core's Magic extraction; the other blocks are schematics. Rows
marked model are the real-number model on parameters that the model bench simulated in the
same run at that corner.

| row | figure | limit | tt | ss | ff | bench | source |
|---|---|---|---|---|---|---|---|
| band_low | lowest frequency of the usable spans | ≤ 480 MHz | 359.2 | 327.7 | 384.6 | bands | schematic with the extracted ring |
| band_high | highest frequency of the usable spans | ≥ 640 MHz | 1300 | 1192 | 1516 | bands | schematic with the extracted ring |
| band_overlap | smallest overlap of adjacent usable spans | ≥ 10 % | 91.9 | 91.8 | 92.6 | bands | schematic with the extracted ring |
| supply_rejection | worst rejection, 100 kHz to 100 MHz | ≤ -35 dB | -42.4 | -38.7 | -43.0 | psr | schematic with the extracted ring |
| supply_rejection_mismatch | the same over 30 mismatch seeds at tt | ≤ -35 dB | -43.82 to -40.61 | | | psr | schematic with the extracted ring |
| output_pole | regulator output pole | ≥ 25 MHz | 30.6 | 27.8 | 40.0 | psr | schematic with the extracted ring |
| ring_startup | lowest ring frequency 1 µs after the power-up state | ≥ 300 MHz | 398.2 | 312.7 | 556.4 | startup | schematic with the extracted ring |
| hold_settling | vctrl from vmid at the first band count | ≤ 10 mV | 1.07 | 2.09 | 0.20 | hold | schematic with the extracted ring |
| divider_margin | top clock that every N divides, over band 7 at vctrl = vdd | ≥ 1.1 | 2.0 | 2.0 | 2.0 | divider | schematic with the extracted ring |
| ripple_jitter | peak-to-peak jitter from 20 mV on vdd, 100 kHz to 50 MHz | ≤ 60 ps | 24.6 | 37.5 | 18.2 | model | model, parameters from the schematic with the extracted ring |
| random_jitter | rms jitter 10 kHz to 20 MHz at 640 MHz (estimate) | ≤ 15 ps | 6.82 | 7.16 | 6.23 | model | model, parameters from the schematic with the extracted ring |
| bandwidth_low | smallest bandwidth, N = 12 to 16 | ≥ 1.2 MHz | 2.71 | 2.90 | 2.10 | model | model, parameters from the schematic with the extracted ring |
| bandwidth_high | largest bandwidth, N = 12 to 16 | ≤ 3.6 MHz | 2.84 | 3.24 | 2.51 | model | model, parameters from the schematic with the extracted ring |
| peaking | largest closed-loop peaking | ≤ 2 dB | 1.04 | 0.95 | 1.45 | model | model, parameters from the schematic with the extracted ring |
| lock_time | cold start to lock, band search included, worst N | ≤ 15 µs | 7.50 | 8.90 | 6.88 | model | model, parameters from the schematic with the extracted ring |
| lock_typical, lock_all_corners | phase error over the last ten of 80 cycles, N = 16 | ≤ 100 ps | 9.2 | 33.1 | 11.1 | loop | schematic, extracted ring, fitted ring and divider |
| lock_step | phase error at the step | ≥ 500 ps | 1211 | 1079 | 1222 | loop | schematic, extracted ring, fitted ring and divider |
| model_agreement | rms model minus transistors over 20 cycles, over rms transistors | ≤ 20 % | 3.0 | 3.1 | 2.8 | loop | model against the schematic with the extracted ring |
| power | supply power at 640 MHz in lock | ≤ 14 mW at tt | 5.73 | 5.80 | 6.26 | loop | schematic with the extracted ring |
| power_stretch | the same, stretch goal | ≤ 9 mW at tt | 5.73 | | | loop | schematic with the extracted ring |
| (none) | cycles until the error stays within 100 ps: fitted run |  | 7 | 7 | 29 | loop | schematic, extracted ring, fitted ring and divider |
| (none) | the same, model from its lock point |  | 19 | 6 | 32 | loop | model, parameters from the schematic with the extracted ring |
| (none) | phase buffer delay against vdd (ps/mV) | plan: ≤ 0.25 | 0.153 | 0.165 | 0.119 | model | model, parameters from the schematic with the extracted ring |
| (none) | divider delay against vdd (ps/mV) |  | 0.124 | 0.147 | 0.070 | model | model, parameters from the schematic with the extracted ring |
| (none) | ripple: worst frequency (MHz) |  | 39.48 | 1.96 | 39.48 | model | model, parameters from the schematic with the extracted ring |
| (none) | ripple: model in time against the linear figure (%) | plan: within ±20 | -1.6 | -14.3 | -1.9 | model | model, parameters from the schematic with the extracted ring |
| (none) | Kn at the lock point of N = 16 (/V) |  | 2.71 | 2.13 | 2.66 | loop | schematic with the extracted ring |
| (none) | band in lock at N = 16 |  | 5 | 7 | 1 | loop | schematic with the extracted ring |

Each path's share of the ripple jitter at the worst frequency (model bench, same run, ps peak
to peak, tt / ss / ff): ring through the regulator 6.3 / 40.2 / 5.4, phase buffers
13.0 / 8.3 / 10.4, divider 5.6 / 5.8 / 3.3, PFD 2.4 / 4.3 / 0.5, pump 0.1 at every corner.
The logic bench (no corner) reads failures 0 and unreachable_cases 7, and the reset test in
Icarus unknown_outputs 0. The ring core's own configuration passes at every corner (ring
bench on the extraction, ring_top: 1099.5 / 777.5 / 1550.5 MHz at tt / ss / ff).

The run before, on the extracted ring with the first regulator (CI of 2026-12-21 on the
layout), missed three rows: supply_rejection at ss (-34.97 dB) and over the mismatch samples
(-34.56 dB), and ripple_jitter at ss (63.0 ps) and ff (94.7 ps). The resized ring drew 1.4
times the regulator's design current, and the regulator was resized for it (note
regulator-heavier-ring); the ff figure came from the bench's fit of buffer delays that had
not settled, which two runs with the supplies swapped replace (note buffer-sensitivity-fit).

Rows not met or not built, with their reasons, are in signoff/pending, which CI prints after
the sign-off. ring_startup at ss keeps 4 % (312.7 MHz) and output_pole at ss 11 %
(27.8 MHz) over their limits.

Random jitter is an estimate from simulated sensitivities and device noise (the ring's
impulse sensitivity from 20 charge kicks in one transient, and .noise of each source through
the linear loop, 10 kHz to 20 MHz at 640 MHz), not a noise transient.

![Lock transient at tt](doc/plots/lock_tt.png)

The lock transient is drawn by scripts/plots.py (the plotting half of `make plots`) from the
loop bench's folder at tt of the CI run above, on the schematic blocks with the extracted
ring: the settling run with the fitted ring and divider, the run with every block on
transistors, and the model from the same preset and step.

![Tuning curves at tt](doc/plots/tuning_tt.png)

The tuning curves are the bands bench's sweep of vctrl in every band at tt from the same CI
run (regulator and buffers from their schematics, the extracted ring, the ring points
without the buffers' sampler and divider loads); the usable spans are bold.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The phase noise by source is the model bench's noise budget at tt from the same CI run (an
estimate from simulated sensitivities and .noise, as above, with the extracted ring; 6.82 ps
in all).

### Crossings

`make crossings` runs each block's shortest bench and the model bench once at four crossings
of the specification's ranges (ss and ff devices with the other supply end, temperature end
or passives), outside CI. Its last run, on the extracted ring and the resized regulator
(2026-12-21), is in doc/crossings.rst with every miss as it came: at ss, 1.71 V and -40 °C
band 0 starts at 187.5 MHz (ring_startup, limit 300 MHz); at ff, 1.71 V, 125 °C with low
passives the ripple jitter reads 102.9 ps (limit 60 ps); at ss, 1.71 V, 125 °C with low
passives the rejection reads -30.5 dB at 100 MHz (limit -35 dB), the bandwidth 3.64 to
4.13 MHz (limit 3.6 MHz), and the ring did not run in band 7 with vctrl at vdd, so the
divider bench measured nothing; and the model bench stops on its hold-path check at two
crossings. Each is a row of signoff/pending. The bands and divider benches at ss, 1.71 V and
-40 °C, which did not finish on the schematic ring, now do (band_low 316.6 MHz, divider
margin 1.96).

## Layout

The ring core is the one drawn block. layout/ring_core.py, a klayout.db script, writes
build/gds/ring_core.gds (`make layout`, which also extracts it). Each of the eight stages is
a column with its NMOS below the phase bus and its PMOS above it, so every phase wire crosses
the whole bus: the eight phase nets have the same wire length, the same taps and vss
shields on both sides of their bus track. The band drivers sit at the left end.

![Ring core layout](doc/plots/ring_core_layout.png)

| figure | value | source |
|---|---|---|
| ring core area (ring_core.area_um2) | 8604 µm² (154 × 56 µm) | signoff lvs on the GDS |
| wire on each phase node | 66.5 to 66.8 fF | Magic extraction, capacitance only |
| all wiring capacitance (ring_core.wiring_fF) | 1642 fF | signoff pex |
| transistors | 164 (556 fingers) | Magic extraction |
| estimated area of the IP without the logic | 0.057 mm² | scripts/area_estimate.py (below) |

The IP's area is an estimate, not a layout: `python3 scripts/area_estimate.py 8604.3` adds
the drawn ring core to the devices of every undrawn block (each MIM capacitor with 0.5 µm
around it, each resistor with its heads, each transistor's fingers with 0.3 µm around),
32,575 µm² in all, half again for wiring. The regulator is 18,897 µm² of it, most of that its
capacitors and pass devices. The sampler loads are the receiver's and are left out, and so is the
logic, whose area is to come from its flow.

`signoff run signoff/ring_core.toml` checks the ring core alone: zero errors in the kit's
KLayout deck and in Magic's full rules, an LVS match in netgen, and row ring_top (band 7
with vs held at 0.55 vdd + 0.2 V, loaded by the eight buffers with their sampler and
divider loads) at tt, ss and ff on the extraction. The planted fault latch_wrong_phase
wires one latch gate to the wrong phase in a copy of the script and must fail lvs.

Magic writes each gate finger as a device; scripts/merge_fingers.py joins the fingers of
each transistor into one device with nf and keeps every capacitor, and both
configurations simulate that netlist (on the first drawn ring the ring bench read
855.42 MHz on it against 855.32 MHz on Magic's, at half the CPU).

## CPU

cpu_s of each bench in seconds, from the same CI run, in which signoff ran eight benches at
a time on the 8 cores and several benches ran their own simulations side by side. Each bench
therefore reads above its time alone. The allowances are the plan's, for a bench alone at
tt. signoff's spec checks took 1629 s and the planted faults 502 s, most of it the model
bench rerun at every corner for lpf_half_resistor.

| bench | tt | ss | ff | allowance (alone at tt) |
|---|---|---|---|---|
| bands | 285 | 313 | 306 | 600 s |
| startup | 791 | 541 | 2132 | 600 s |
| hold | 4 | 3 | 3 | 600 s |
| divider | 402 | 372 | 434 | 600 s |
| psr | 50 | 34 | 54 | 600 s |
| model | 342 | 329 | 493 | 480 s |
| loop | 681 | 618 | 868 | 900 s |
| logic | 44 |  |  | 300 s |
| psr, 30 mismatch samples at tt | 1397 in all, 67 at most | | | 90 s a sample |

The whole run took 36 min 34 s against the plan's 60 minutes (42 min 2 s the run before it,
with the same benches); the last run before the two changes below took 65 min 5 s. Two changes took the difference (notes ci-time and
ring-runs-without-buffer-loads). The ring points of the bands, model, loop and rejection
benches carry the phase buffers without the sampler and divider loads behind them, which
draw from vdd behind two inverters of each buffer: taking them off moved the ring's
frequency by 0.01 to 0.04 % at four points at tt, ss and ff and took 40 to 55 % off the CPU.
The start-up bench's coarse span, where only the cycles are counted, runs with second-order
gear integration; its figures moved by 0.05 % at tt and ss and 0.1 % at ff. At ff and
-40 °C the buffers' edges hold every ring transient's step near 50 ps, which is why the
start-up bench at ff still takes 2132 s.
Timed alone at tt after these changes, the start-up bench read 519 s of CPU
(`signoff sim signoff/bervane.toml startup --corner tt --samples 0`, nothing else on the
machine); the bands and rejection benches, run together at tt, read 330 s and 63 s. The
other benches were not timed alone; each read under its allowance at tt in the CI run above,
under load (the rejection samples at most 67 s). Sample 4, run alone from the header and
netlist of the run before (`python3 benches/psr.py` with that sample's SIGNOFF_ variables),
read 34 s of CPU and the same -40.811 dB.

## Commands

On a fresh machine with the tools below, from the repository's root:

    make test          # unit tests of the measurement code and the RTL reset and unit benches (about a minute)
    make layout        # the ring core's GDS, its extraction and the netlist with joined fingers
    make layout-plot   # doc/plots/ring_core_layout.png from the GDS
    make loop          # the closed loop at tt: signoff sim signoff/bervane.toml loop --corner tt
    make ci            # the tests, then signoff run of every configuration in signoff/, then the pending list
    make plots         # the three plots in doc/plots, from the bands, loop and model benches at tt
    make crossings     # the crossings, outside CI; writes doc/crossings.rst

`bash .ci/run` installs what CI needs (apt packages if missing, and a venv with
requirements.txt) and runs its test command, `make ci`. One bench at one corner is
`signoff sim signoff/bervane.toml BENCH --corner tt`.

## Tools

- ngspice 45 and the sky130A PDK under $PDK_ROOT (the combined model library is included
  section by section).
- Verilator 5 (the model, built with `--binary --timing`) and Icarus Verilog (the RTL reset
  test); .ci/run installs both if missing.
- Python 3 with NumPy and the klayout module (the layout script); matplotlib only for
  `make plots`.
- Magic and netgen with the kit's tech files (signoff's extraction, drc and lvs), and KLayout
  (the kit's DRC deck and the layout plot).
- `signoff`, the project's sign-off command. It runs every bench at tt, ss and ff and holds
  each figure to the specification's limits in signoff/bervane.limits.toml. Its last line is
  the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  failed is on signoff/pending.

## The loop bench

A whole transistor loop of about 770 devices takes about 25 s of CPU a reference cycle, so 80
cycles would take about 35 minutes a corner. The loop bench therefore uses the two-run form:

1. The band is found by a binary search at vmid, as the logic does it, with the pump's hold
   buffer driving vctrl. vctrl is then preset by secant steps on the whole transistor core,
   with the pump held and vctrl forced, until it lies within 2 mV of the value that gives
   640 MHz at N = 16; the ring is timed on its own nodes after its supply has settled.
2. The settling run keeps the bias, detector, pump, filter and regulator on transistors and
   replaces the ring, buffers and divider by a fitted oscillator counted in phase and a
   divider: frequency against vs from the ring points around the lock point, current
   against vs from the same runs. The fitted ring's own lock point is found first, and the
   reference then steps 1 ns after an fb edge. The run lasts 80 reference cycles.
   lock_error_ps, step_ps and cycles_to_lock come from this run.
3. Every block on transistors: 21 reference cycles from the preset, the first aligned on the
   first fb edge (found by a 30 ns start run of the same deck with the reference held low,
   because the divider's dynamic latches can start in another state than in the preset's
   runs) while the buffers' coupling settles, then the 1 ns step. The bench fails
   unless every reference cycle holds 16 ring cycles and the pump's first response moves
   vctrl the way that removes the error. power_mw comes from this run.
4. The model, built from the block runs of the same bench, runs the same preset, the same
   reference edges and the same step. agreement_pct is the rms difference of the two phase
   errors over the 20 cycles after the step over the rms of the transistors'. The model also
   settles from its own lock point after the settling run's step (model_cycles_to_lock).

## Layout of the tree

| path | contents |
|---|---|
| circuits/ | one leaf cell a file, and bervane_core, the analog top that benches include |
| layout/ | ring_core.py, the klayout.db script of the ring core |
| rtl/ | the control logic, one module a file (doc/logic.rst) |
| model/ | the real-number model, one module a block, and its harness (doc/model.rst); model/parameters holds the model bench's parameters of tt, ss and ff for the logic bench, written by scripts/model_parameters.py |
| benches/ | the bench scripts that signoff runs and their library (benchlib) |
| benches/decks/loop_behavioural.sp | the behavioural loop that set the first Icp, R, C1 and C2 |
| signoff/ | the configurations (bervane, and ring_core for the drawn ring alone), the locked limits and the pending list; signoff/crossings holds the crossings' corners for `make crossings` |
| tests/ | unit tests of the measurement code; tests/rtl the RTL reset test in Icarus and the logic's unit bench; tests/faults the planted faults' patches |
| doc/ | design review, logic and model descriptions, crossings, design notes and plots |
| scripts/ | plots.py, phase_noise_plot.py and layout_plot.py (doc/plots), crossings.py (doc/crossings.rst), model_parameters.py (model/parameters), merge_fingers.py (the extracted ring with joined fingers), area_estimate.py (the IP's area) |
