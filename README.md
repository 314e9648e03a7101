# Bervane

```
make setup loop    # packages and build/venv, the ring core's layout and extraction, the loop bench at tt
make setup test    # packages and build/venv, the unit tests and the logic's unit bench
```

Bervane is an integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a 40 MHz
reference by N = 12 to 16 and delivers eight phases at 480 to 640 MHz to the samplers of a
quarter-rate, phase-averaging receiver. The ring oscillator is fed from a replica regulator
whose reference is the loop-filter voltage, and each phase buffer's input stage runs from a
copy of the ring's supply, so supply ripple reaches the ring mainly through the regulator's
rejection. Every analog block is a hand-written ngspice subcircuit on the kit's
devices, with res_high_po and cap_mim_m3_1 as the passives. The control logic is synthesisable
SystemVerilog for sky130_fd_sc_hd, and a real-number SystemVerilog model of every block runs
around that same logic in Verilator.

```
 ref ─► pfd ─up/dn─► cp ─► lpf ──vctrl──► regulator ──vs──► ring_core ─p0..p7─► 8 × phase_buffer ─► 8 × sampler_load
         ▲           ▲ hold, icp             ▲ band           ▲ band, kick          │ (tap0)
         │           vmid                                                          ▼
         └──── fb ◄── swallow (M, A) ◄── mc/out ──► prescaler (4/5, TSPC) ◄────────┘
 bias (vdd/7 over R's units; constant gm) ─► cp, regulator, vmid    logic ─► pd, hold, kick, band, m4, a, icp
 span_monitor (vctrl against vmid) ─► span_low, span_high ─► logic (span_exit)
```

The loop calibrates itself: the logic (rtl/, doc/logic.rst) powers the core up, holds vctrl
at vmid while a binary search picks the ring band, releases the loop, and declares lock from
a free-running count of reference minus fb edges. The model (model/, doc/model.rst) takes its
parameters from block simulations made in the same bench run at the same corner, and judges
ripple jitter, random jitter, bandwidth, peaking and lock time; the loop bench compares it
with the transistor loop. The ring core is drawn (layout/ring_core.py) and every bench
simulates its Magic extraction; the other analog blocks are still schematics. The logic goes
through the kit's stock OpenROAD flow (flow/).

The datasheet, doc/datasheet.rst, gives the ports, registers and modes and every figure below
with its source and run.

## Results

Every figure in the table comes from one run, "CI of 2026-12-22 on 80d3e0b": `bash .ci/run`
on a clean clone with an empty HOME, which took 80 min 58 s on 8 cores (section CPU).
signoff/bervane.toml ended with 28 of 31 spec items met, the range configuration with 14 of
17 and the ring core with SIGNOFF PASS. The main configuration's misses are ripple_agreement
at tt (a row of the project's own), logic_bench (five warming cases of the span monitor, so
the planted fault lock_without_slip can't be judged either) and
standby_current at ff, where the bench found no operating point until the search level's
diode node got a power-down pull-down (committed after that run, and run alone since). Every
miss is on signoff/pending. tt is 1.8 V and 25 °C, ss is 1.71 V and 125 °C with high
resistors and capacitors, ff is 1.89 V and -40 °C with low ones. Every bench simulates the
ring core's Magic extraction; the other blocks are schematics. Rows marked model are the
real-number model on parameters that the model bench simulated in the same run at that
corner. The logic bench in that run read the earlier parameter files (one failure); the
committed files come from this run's model benches, on which the logic bench reads five.

| row | figure | limit | tt | ss | ff | bench | source |
|---|---|---|---|---|---|---|---|
| band_low | lowest frequency of the usable spans | ≤ 480 MHz | 227.8 | 159.0 | 327.1 | bands | schematic with the extracted ring |
| band_high | highest frequency of the usable spans | ≥ 640 MHz | 988 | 657 | 1387 | bands | schematic with the extracted ring |
| band_overlap | smallest overlap of adjacent usable spans | ≥ 10 % | 92.3 | 89.5 | 92.2 | bands | schematic with the extracted ring |
| supply_rejection | worst rejection, 100 kHz to 100 MHz | ≤ -35 dB | -43.2 | -36.1 | -46.8 | psr | schematic with the extracted ring |
| supply_rejection_mismatch | the same over 30 mismatch seeds at tt | ≤ -35 dB | -44.01 to -42.22 |  |  | psr | schematic with the extracted ring |
| output_pole | regulator output pole | ≥ 25 MHz | 32.1 | 29.0 | 41.4 | psr | schematic with the extracted ring |
| phase_spacing | worst single-cycle spacing error at 640 MHz, 30 mismatch seeds at tt | ≤ 6 ps | 1.50 to 5.87 (1.08 to 6.42 in the CI run on 1d1b88c: missed, pending) |  |  | spacing | schematic with the extracted ring |
| duty_cycle | worst single-cycle duty error, the same seeds | ≤ 3 % | 1.05 to 1.40 |  |  | spacing | schematic with the extracted ring |
| ring_startup | lowest ring frequency 1 µs after the power-up state | ≥ 300 MHz | 367.1 | 319.1 | 434.2 | startup | schematic with the extracted ring |
| hold_settling | vctrl from vmid at the first band count | ≤ 10 mV | 1.42 | 2.51 | 0.22 | hold | schematic with the extracted ring |
| divider_margin | top clock that every N divides, over band 7 at vctrl = vdd | ≥ 1.1 | 2.00 | 2.00 | 2.00 | divider | schematic with the extracted ring |
| ripple_jitter | peak-to-peak jitter from 20 mV on vdd, 100 kHz to 50 MHz | ≤ 60 ps | 18.5 | 25.4 | 25.8 | model | model, parameters from the schematic with the extracted ring |
| random_jitter | rms jitter 10 kHz to 20 MHz at 640 MHz (estimate) | ≤ 15 ps | 6.13 | 7.04 | 5.31 | model | model, parameters from the schematic with the extracted ring |
| bandwidth_low | smallest bandwidth, N = 12 to 16 | ≥ 1.2 MHz | 1.92 | 1.38 | 2.15 | model | model, parameters from the schematic with the extracted ring |
| bandwidth_high | largest bandwidth, N = 12 to 16 | ≤ 3.6 MHz | 1.99 | 1.51 | 2.43 | model | model, parameters from the schematic with the extracted ring |
| peaking | largest closed-loop peaking | ≤ 2 dB | 1.25 | 1.23 | 1.47 | model | model, parameters from the schematic with the extracted ring |
| lock_time | cold start to lock, band search included, worst N | ≤ 15 µs | 7.20 | 8.30 | 6.60 | model | model, parameters from the schematic with the extracted ring |
| lock_typical, lock_all_corners | phase error over the last ten of 80 cycles, N = 16 | ≤ 100 ps | 7.0 | 18.5 | 8.3 | loop | schematic, extracted ring, fitted ring and divider |
| lock_step | phase error at the step | ≥ 500 ps | 1223 | 1083 | 1188 | loop | schematic, extracted ring, fitted ring and divider |
| model_agreement | rms model minus transistors over 20 cycles, over rms transistors | ≤ 20 % | 1.9 | 0.9 | 1.9 | loop | model against the schematic with the extracted ring |
| power | supply power at 640 MHz in lock | ≤ 14 mW at tt | 10.47 | 10.71 | 11.19 | loop | schematic with the extracted ring |
| power_stretch | the same, stretch goal (gates nothing) | ≤ 9 mW at tt | 10.47 (missed) | | | loop | schematic with the extracted ring |
| reference_spur | reference spur at 640 MHz, stretch goal (gates nothing) | ≤ -35 dBc | -75.4 | -87.1 | -68.1 | pump | schematic with the extracted ring's measured gain |
| ripple_agreement (project) | the model's ripple against the transistor loop's, 20 mV near the loop bandwidth | ≤ 20 % | 40.3 (missed) | 4.9 | 8.3 | loop | model against the schematic with the extracted ring |
| standby_current (project) | supply current with pd asserted, reference running, samplers not counted | ≤ 10 µA | 0.98 | 4.76 | 0.87 (run alone, below) | standby | schematic with the extracted ring |
| logic_bench, logic_unreachable | failed checks; cases where calibration can't succeed | 0; ≥ 1 | 5 (missed); 7 | | | logic | RTL around the model |
| logic_reset | outputs unknown after reset in Icarus | 0 | 0 | | | logic | RTL |
| flow_setup, flow_hold | worst slack at the slow and fast corners, 5 % derate | ≥ 0 ns | 11.86; 0.099 | | | flow | routed logic, stock flow |
| flow_routing, flow_derate | violations after detailed routing; derate applied | 0; ≥ 5 % | 0; 5.0 | | | flow | routed logic, stock flow |
| (none) | cycles until the error stays within 100 ps: fitted run |  | 9 | 12 | 23 | loop | schematic, extracted ring, fitted ring and divider |
| (none) | the same, model from its lock point |  | 30 | 39 | 28 | loop | model, parameters from the schematic with the extracted ring |
| (none) | phase buffer delay against vdd (ps/mV) | plan: ≤ 0.25 | 0.070 | 0.112 | 0.063 | model | model, parameters from the schematic with the extracted ring |
| (none) | divider delay against vdd (ps/mV) |  | 0.124 | 0.147 | 0.070 | model | model, parameters from the schematic with the extracted ring |
| (none) | ripple: worst frequency (MHz) |  | 39.48 | 39.71 | 0.80 | model | model, parameters from the schematic with the extracted ring |
| (none) | ripple: model in time against the linear figure (%) | plan: within ±20 | -3.1 | -2.9 | -2.5 | model | model, parameters from the schematic with the extracted ring |
| (none) | ripple on transistors at the loop bench's frequency, and the model there (ps; MHz) |  | 36.8 against 22.0 (0.98) | 25.7 against 24.5 (3.36) | 23.7 against 25.7 (1.18) | loop | schematic with the extracted ring, and the model |
| (none) | Kn at the lock point of N = 16 (/V) |  | 2.75 | 2.09 | 3.08 | loop | schematic with the extracted ring |
| (none) | band in lock at N = 16 |  | 6 | 7 | 4 | loop | schematic with the extracted ring |
| (none) | Icp × R at trim code 1 (V) |  | 0.0722 | 0.0690 | 0.0756 | model | schematic |
| (none) | search level vmid (V); smallest distance of a searched band's lock point inside its usable span, N = 12 to 16 (mV) |  | 0.959; 142.0 | 0.955; 10.0 | 0.952; 83.7 | bands | schematic with the extracted ring |

The flow rows are timed on the routed logic with the kit's ss_100C_1v60 and ff_n40C_1v95
libraries, which lie beyond the project's corners in supply because the kit has no Liberty at
1.71 V and 1.89 V; both corners are timed on one nominal-RC extraction.

Each path's share of the ripple jitter at the worst frequency (model bench, same run, ps peak
to peak, tt / ss / ff): the ring through the regulator 6.7 / 10.6 / 15.8, the ring's load
against vdd 0.2 / 0.4 / 4.2, vdd into vctrl 2.0 / 1.3 / 3.7, phase buffers 6.0 / 9.6 / 1.5,
divider 5.7 / 6.8 / 3.2, PFD 1.6 / 4.3 / 1.2, pump 0.1 at every corner. The worst frequency
is 39.5, 39.7 and 0.80 MHz. doc/notes/supply-paths.md describes every path and how the model
bench measures it, and what it does not resolve: at tt the loop bench's ripple frequency
(0.98 MHz, half the loop bandwidth) gives 36.8 ps on transistors against the model's 22.0 ps
(40.3 %), while ss and ff agree within 4.9 and 8.3 %.
The random jitter's largest parts are the filter resistor (4.40 / 4.86 / 3.76 ps) and the
regulator (4.00 / 4.49 / 3.56 ps), whose output noise reads 6.7 / 8.2 / 5.8 nV/√Hz at 1 MHz.
The pump's reference is vdd / 7 over seven units of the filter's resistor, so Icp × R reads
72.2 / 69.0 / 75.6 mV (a fixed share of vdd) and the bandwidth at tt is 1.92 to 1.99 MHz
(doc/notes/pump-reference.md).

### Phase spacing

The spacing bench runs the regulator, the extracted ring and the eight buffers with their
sampler loads at 640 MHz, with the prescaler and counters dividing by 16 behind buffer 0's
tap, and judges every one of 16 consecutive cycles, untrimmed, over the 30 mismatch seeds.
It reads 1.50 to 5.87 ps, mean 3.25 ps, with every seed under the 6 ps limit, and the duty
error 1.05 to 1.40 % (CI run above). In the CI run on 1d1b88c seed 24 read 6.42 ps, and the row is
on the pending list. The buffers' second stage at twice its width (CI run of 2026-12-22 on
fdf1461) read 5.97 ps at worst, but raised the ripple on transistors at tt from 35.5 to
46.2 ps, so it was not kept. The buffers' input stage (an inverter on a native
follower's copy of vs, which keeps vdd off the ring's load) had taken the worst seed to
22.8 ps: the first stage's standard PMOS pulled its node up with 0.1 to 0.2 V of overdrive
from a gate that the self-bias held high, so its slow edge turned every mismatch into
spacing. The first stage's PMOS is now lvt, the self-bias switch a transmission gate, the
input stage 11/6.6 µm and the coupling capacitor 150 fF, with the ring's load within 0.3 % at
tt (doc/notes/phase-spacing-mismatch.md, doc/notes/buffer-supply-sensitivity.md).

Random jitter is an estimate from simulated sensitivities and device noise (the ring's
impulse sensitivity from 40 charge kicks in one transient, and .noise of each source through
the linear loop, 10 kHz to 20 MHz at 640 MHz), not a noise transient.

![Lock transient at tt](doc/plots/lock_tt.png)

The lock transient is drawn by scripts/plots.py (the plotting half of `make plots`) from the
loop bench's folder at tt of the CI run above: the settling run with the fitted ring and
divider, the run with every block on transistors, and the model from the same preset and
step.

![Tuning curves at tt](doc/plots/tuning_tt.png)

The tuning curves are the bands bench's sweep of vctrl in every band at tt from the same CI
run (regulator and buffers from their schematics, the extracted ring, the ring points
without the buffers' sampler and divider loads); the usable spans are bold.

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The phase noise by source is the model bench's noise budget at tt from the same CI run (an
estimate from simulated sensitivities and .noise, as above, with the extracted ring; 5.52 ps
in all).

### Power

| part | tt | ss | ff | source |
|---|---|---|---|---|
| analog core at 640 MHz in lock, with the eight sampler loads | 10.47 mW | 10.71 mW | 11.19 mW | loop bench, every block on transistors, same CI run |
| analog core with pd asserted, reference running, samplers not counted | 0.98 µA | 4.76 µA | 0.87 µA | standby bench, same CI run at tt and ss; ff run alone after the search level's power-down fix (below) |
| logic | | | 0.375 mW (the larger of the flow's two corners) | flow bench, report_power on the routed logic with OpenSTA's default activity, same CI run |

The logic was not timed or powered at tt. The power row (14 mW at tt) holds with the logic's
figure added. The stretch goal of 9 mW is missed: the doubled ring, regulator and buffers
added about 4.2 mW. The standby bench at ff found no DC operating point in the CI run
(ngspice fell back to a pseudo-transient at the bench's second gmin), because the search
level's diode node floated in power-down; an NMOS now holds it at vss in pd, and the bench
then read 0.87 µA at ff (`signoff sim signoff/bervane.toml standby --corner ff`, run alone on
the committed netlists). In standby nearly
all of the current at tt and ff is the detector's input buffers switching on the reference,
and at ss the regulator's (doc/notes/standby-current.md); after pd rises from a running core
the divider draws up to 38 µA at tt for some hundreds of microseconds while its floating
nodes drift, which is on the pending list. The start-up bench does not record a supply
current profile.

### Range

The specification binds over 1.8 V ± 5 % and -40 to 125 °C. signoff/bervane_range.toml holds
the band, regulator, start-up, hold, divider, model and loop rows of
signoff/bervane_range.limits.toml at three crossings of that range, on the same netlists and
benches as signoff/bervane.toml, with no planted faults and no mismatch samples; `make ci`
runs it after bervane.toml. ss_cold is ss at 1.71 V and -40 °C with high passives (the
slowest ring), ff_hot_low is ff at 1.71 V and 125 °C with low passives (the least regulator
headroom), and ss_hot_low_passives is ss at 1.71 V and 125 °C with low passives (the smallest
bypass capacitor). Figures from the same CI run:

| row | limit | ss_cold | ff_hot_low | ss_hot_low_passives | bench |
|---|---|---|---|---|---|
| band_low | ≤ 480 MHz | 276.0 | 214.0 | 153.3 | bands |
| band_high | ≥ 640 MHz | 1106 | 674 | 653 | bands |
| band_overlap | ≥ 10 % | 91.9 | 81.4 | 89.7 | bands |
| supply_rejection | ≤ -35 dB | -43.2 | -39.4 | -35.9 | psr |
| output_pole | ≥ 25 MHz | 33.3 | 41.6 | 35.5 | psr |
| ring_startup | ≥ 300 MHz | 296.2 | 346.9 | 334.4 | startup |
| hold_settling | ≤ 10 mV | 6.94 | 1.90 | 3.88 | hold |
| divider_margin | ≥ 1.1 | 1.67 | 2.00 | 2.00 | divider |
| ripple_jitter | ≤ 60 ps | 87.9 | 69.1 | 30.5 | model |
| random_jitter | ≤ 15 ps | 6.58 | 6.11 | 6.22 | model |
| bandwidth_low | ≥ 1.2 MHz | 2.49 | 1.32 | 1.41 | model |
| bandwidth_high | ≤ 3.6 MHz | 3.08 | 1.47 | 1.43 | model |
| peaking | ≤ 2 dB | 0.93 | 1.88 | 1.84 | model |
| lock_time | ≤ 15 µs | 8.25 | 6.85 | 6.28 | model |
| lock_all_corners | ≤ 100 ps | 35.0 | 129.9 | 37.2 | loop |
| lock_step | ≥ 500 ps | 779 | 1082 | 1069 | loop |
| model_agreement | ≤ 20 % | 6.6 | 1.4 | 1.9 | loop |
| (search level vmid (V)) | | 1.026 | 0.846 | 0.976 | bands |
| (smallest lock-point distance inside the searched span (mV)) | | 26.4 | -29.1 | 8.1 | bands |
| (Icp × R (mV)) | | 67.8 | 68.5 | 68.6 | model |

The range misses four rows, each on signoff/pending: lock_all_corners at ff_hot_low
(129.9 ps), ring_startup at ss_cold (296.2 MHz, where the search level sits at band 0's
300 MHz point; a higher level would push the search past the spans at ff_hot_low,
doc/notes/search-level.md), and ripple_jitter at ss_cold and ff_hot_low (87.9 and 69.1 ps
near 0.5 MHz, mostly the ring's supply through the regulator where its loop gain is lowest).
The lock error at ff_hot_low is most likely a static phase offset. At ff and 125 °C the lvt
PMOS hold switches leak into vctrl and C1 out of hold at every vctrl, whatever the band
(pending row pump_leak_top_hot, doc/notes/cp-hot-leakage.md). The same leak is present at
ff, 1.89 V, 125 °C, a crossing that neither configuration runs. At ff_hot_low the lock
points of every N lie 4 to 29 mV above the searched band's usable span, a project row of the
pending list. The regulator's rejection held at every crossing once its bias came from the
pump's reference (doc/notes/range-regulator-rejection.md), the ring runs in band 7 with
vctrl at vdd at all three (doc/notes/ring-band7-top.md), and the model bench runs at all of
them since its hold path follows the buffer's slew and creep (doc/notes/model-hold-slew.md).

`make crossings` runs each block's shortest bench and the model bench at the fourth crossing
(ff, 1.89 V, -40 °C, high passives), outside CI. It was not rerun on this design, so
doc/crossings.rst still holds its run of 2026-12-21 at all four crossings, on the design before
the ring, regulator and buffers were doubled.

## Layout

The ring core is the one drawn block. layout/ring_core.py, a klayout.db script, writes
build/gds/ring_core.gds (`make layout`, which also extracts it). Each of the eight stages is
a column with its NMOS below the phase bus and its PMOS above it, so every phase wire crosses
the whole bus: the eight phase nets have the same wire length, the same taps and vss
shields on both sides of their bus track. The band drivers sit at the left end. The vs and
vss rails are 1.6 µm of met1 with met2, met3 and met4 straps along their length and pins at
both ends and in the middle, and two tap rows keep every device within the latch-up spacing.
`make ring-rc` runs a resistive extraction of the core and the spacing bench's nominal run
on it, outside CI (doc/notes/ring-rails.md).

![Ring core layout](doc/plots/ring_core_layout.png)

| figure | value | source |
|---|---|---|
| ring core area (ring_core.area_um2) | 13,706 µm² (169.0 × 81.1 µm) | signoff lvs on the GDS, CI run above |
| wire on each phase node | 95.1 to 95.4 fF | Magic extraction, capacitance only |
| all wiring capacitance (ring_core.wiring_fF) | 2771 fF | signoff pex |
| transistors | 164 (588 fingers) | Magic extraction |
| logic | 5134 µm² of cells in a 115.5 × 115.5 µm die, 538 cells | flow bench, CI run above |
| estimated area of the analog core | 0.247 mm² | scripts/area_estimate.py (below) |

The analog core's area is an estimate, not a layout: `python3 scripts/area_estimate.py
13706` adds the drawn ring core to the devices of every undrawn block, every unit of a
device with m counted (each MIM capacitor with 0.5 µm around it, each resistor with its
heads, each transistor's fingers with 0.3 µm around), 155,670 µm² in all, half again for
wiring. The filter is 86,482 µm² of it (C1 is 88 MIM units), the regulator 43,213 µm², the
eight phase buffers 19,591 µm² and the span monitor 974 µm². A
MIM capacitor sits between metal 3 and metal 4 and may be placed over other circuits, which
the estimate does not assume. The sampler loads are the receiver's and are left out.

`signoff run signoff/ring_core.toml` checks the ring core alone: zero errors in the kit's
KLayout deck and in Magic's full rules, an LVS match in netgen, and row ring_top (band 7
with vs held at 0.55 vdd + 0.2 V, loaded by the eight buffers with their sampler and
divider loads) at tt, ss and ff on the extraction (1151.8 / 819.6 / 1612.3 MHz in the CI
run above). The planted fault latch_wrong_phase
wires one latch gate to the wrong phase in a copy of the script and must fail lvs.

Magic writes each gate finger as a device; scripts/merge_fingers.py joins the fingers of
each transistor into one device with nf and keeps every capacitor, and both
configurations simulate that netlist (on the first drawn ring the ring bench read
855.42 MHz on it against 855.32 MHz on Magic's, at half the CPU).

## CPU

cpu_s of each bench in seconds, from the CI run of 2026-12-23 on 007902f (`bash .ci/run` on
a clean clone with an empty HOME), in which signoff ran eight benches at a time on the 8 cores
and several benches ran their own simulations side by side. Each bench therefore reads above
its time alone. The allowances are the plan's, for a bench alone at tt.

| bench | tt | ss | ff | ss_cold | ff_hot_low | ss_hot_low_passives | allowance (alone at tt) |
|---|---|---|---|---|---|---|---|
| bands | 222 | 347 | 298 | 380 | 664 | 334 | 600 s |
| startup | 548 | 423 | 2231 | 500 | 598 | 507 | 600 s |
| hold | 2 | 2 | 2 | 3 | 3 | 3 | 600 s |
| divider | 270 | 216 | 323 | 684 | 245 | 242 | 600 s |
| psr | 47 | 36 | 62 | 68 | 43 | 49 | 600 s |
| model | 602 | 572 | 945 | 708 | 638 | 627 | 480 s |
| loop | 3711 | 1333 | 3673 | 3046 | 4162 | 4340 | 2100 s |
| pump | 127 | 114 | 137 |  |  |  | 600 s |
| standby | 166 | 141 | 205 |  |  |  | 600 s |
| logic | 48 |  |  |  |  |  | 300 s |
| flow | 116 |  |  |  |  |  | 300 s |
| psr, 30 mismatch samples at tt | 1272 in all, 48 at most | | | | | | 90 s a sample |
| spacing, 30 mismatch samples at tt | 2170 in all, 87 at most | | | | | | 90 s a sample |

That run took 118 min 50 s and 665 CPU-minutes against the plan's 60 minutes, on the pending
list as ci_budget. signoff's spec checks took 3328 s for signoff/bervane.toml and 2997 s for
signoff/bervane_range.toml, which `make ci` runs one after the other, and the planted faults
746 s. The spacing samples read 60 to 87 s against 58 s at most in the CI run on 80d3e0b,
which points to a slower machine that day.

The CI run of 2026-12-22 on 1d1b88c took 77 min 19 s; only its verdicts and the spacing
figures were kept. A whole run on 5db85d7 was stopped unfinished: the machine ran about
three times slower that day (a spacing sample took 190 to 224 s of CPU) and the model bench at tt timed out, so it gave no figures. The run on
15c55b1 spent 2984 s in the main configuration's spec checks and 780 s in its planted faults,
so the main configuration alone ended after about 65 minutes; the loop benches read 3267,
1270 and 3307 s of CPU at tt, ss and ff there.

The CI run on 80d3e0b took 80 min 58 s: signoff's spec checks took 2283 s for
signoff/bervane.toml and 1962 s for signoff/bervane_range.toml, and the planted faults 568 s.
The loop bench is the tail of both configurations. It runs the whole transistor loop twice
for two periods of its ripple frequency, which lies at half the loop bandwidth, and the
bandwidth's move from 2.6 to 2.0 MHz at tt lowered that frequency to 0.98 MHz and doubled the run: 2397 s of CPU at tt in
CI, over its 2100 s allowance (and 2552 s alone, below). signoff starts benches in the
order of the locked rows, so the loop bench, whose rows come last, starts about ten minutes
into each configuration and can't be moved first. The buffers' coupling capacitors start near
their running charge (characterise.buffer_start, 0.44 vs and 0.50 vdd); one ring run per
mismatch sample for both rejection and spacing was not built, because the two rows name two
benches. Shortening the ripple run (a transient of the model under the same stimulus over a
shorter window, or one ripple period) was looked at next. Alone at tt on 556fe92 the loop
bench took 2552 s of CPU and 21 min 12 s, 19 minutes of it the two whole-core runs side by
side. Those runs are bound by the truncation error rather than the step ceiling, and the
ripple run's first period is about two of the loop's slowest time constants, so neither
could be shortened without changing the figure (doc/notes/ci-time.md). The model bench's
time-out is 45 minutes: it takes 4 min 53 s alone at tt, but ran past its earlier 20 minutes
under load at tt in the CI run after 556fe92 and at ff in a run on 17c048e.

## Commands

On a fresh machine with the tools below, from the repository's root:

    make setup         # system packages if missing, and build/venv with requirements.txt
    make test          # unit tests of the measurement code and the RTL reset and unit benches (about a minute)
    make layout        # the ring core's GDS, its extraction and the netlist with joined fingers
    make layout-plot   # doc/plots/ring_core_layout.png from the GDS
    make loop          # the closed loop at tt: signoff sim signoff/bervane.toml loop --corner tt
    make ci            # the tests, then signoff run of every configuration in signoff/, then the pending list
    make plots         # the three plots in doc/plots, from the bands, loop and model benches at tt
    make crossings     # the fourth crossing (ff, 1.89 V, -40 °C), outside CI; writes doc/crossings.rst
    make ring-rc       # a resistive extraction of the ring core and the spacing bench's nominal run on it, outside CI

`bash .ci/run` installs what CI needs (apt packages if missing, and a venv with
requirements.txt) and runs its test command, `make ci`. One bench at one corner is
`signoff sim signoff/bervane.toml BENCH --corner tt`.

## Tools

- ngspice 45 and the sky130A PDK under $PDK_ROOT (the combined model library is included
  section by section).
- Verilator 5 (the model, built with `--binary --timing`) and Icarus Verilog (the RTL reset
  test); .ci/run installs both if missing.
- Python 3 with NumPy and the klayout module (the layout script), and matplotlib for
  `make plots` (requirements.txt).
- Magic and netgen with the kit's tech files (signoff's extraction, drc and lvs), and KLayout
  (the kit's DRC deck and the layout plot).
- OpenROAD-flow-scripts under $FLOW_HOME (platform sky130hd) with Yosys and OpenROAD, for
  the logic's flow (flow/, benches/flow.py); its `make lvs` is not used.
- `signoff`, the project's sign-off command. It runs every bench at tt, ss and ff and holds
  each figure to the specification's limits in signoff/bervane.limits.toml, and the range
  benches at three crossings to signoff/bervane_range.limits.toml. Its last line is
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
3. Every block on transistors from the preset, the first reference edge aligned on the
   first fb edge (found by a 30 ns start run of the same deck with the reference held low,
   because the divider's dynamic latches can start in another state than in the preset's
   runs), then the 1 ns step, for two periods of the ripple frequency below and at least 21
   reference cycles. The buffers' coupling capacitors start near their running charge. The
   bench fails unless every reference cycle holds 16 ring cycles and the pump's first
   response moves vctrl the way that removes the error. power_mw comes from this run.
4. The model, built from the block runs of the same bench, runs the same preset, the same
   reference edges and the same step. agreement_pct is the rms difference of the two phase
   errors over the 20 cycles after the step over the rms of the transistors'. The model also
   settles from its own lock point after the settling run's step (model_cycles_to_lock).
5. The run of step 3 again with 20 mV of ripple on vdd from t = 0, at the frequency of the
   model's largest ripple figure from half the loop bandwidth to fref/2. out0's edges are
   compared one by one with step 3's over the second ripple period: ripple_transistor_ps is
   their peak-to-peak difference, and ripple_agreement_pct its distance from the model's
   linear figure at that frequency.

## Layout of the tree

| path | contents |
|---|---|
| circuits/ | one leaf cell a file, and bervane_core, the analog top that benches include |
| layout/ | ring_core.py, the klayout.db script of the ring core |
| flow/ | config.mk, constraint.sdc and corners.tcl of the logic's stock OpenROAD flow, which benches/flow.py runs |
| rtl/ | the control logic, one module a file (doc/logic.rst) |
| model/ | the real-number model, one module a block, and its harness (doc/model.rst); model/parameters holds the model bench's parameters of tt, ss, ff and the four crossings for the logic bench, written by scripts/model_parameters.py |
| benches/ | the bench scripts that signoff runs and their library (benchlib) |
| benches/decks/loop_behavioural.sp | the behavioural loop that set the first Icp, R, C1 and C2 |
| signoff/ | the configurations (bervane; bervane_range, the same rows at three crossings of the specification's range; ring_core for the drawn ring alone), the locked limits and the pending list; signoff/crossings holds the fourth crossing for `make crossings` |
| tests/ | unit tests of the measurement code; tests/rtl the RTL reset test in Icarus and the logic's unit bench; tests/faults the planted faults' patches |
| doc/ | the datasheet, design review, logic and model descriptions, crossings, design notes and plots |
| scripts/ | plots.py, phase_noise_plot.py and layout_plot.py (doc/plots), crossings.py (doc/crossings.rst), model_parameters.py (model/parameters), merge_fingers.py (the extracted ring with joined fingers), area_estimate.py (the IP's area) |
