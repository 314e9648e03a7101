# CI over its 60 minutes

## Symptom

The first whole CI run after the model and the logic went in (`bash .ci/run` on a clean clone
with an empty HOME, 2026-12-21) passed, but took 63 min 7 s against 60. signoff's spec checks
took 2805 s and the planted faults 939 s.

## Cause

- signoff starts benches in the order of the specification's rows, so the three loop benches,
  the longest, started 1359 to 1590 s into the run, and the last one ran alone at the end.
- The loop bench ran every simulation in turn: the whole-core run of 21 reference cycles
  waited for the fitted ring's runs, though it needs only the preset.
- The fault on the filter resistor reruns the model bench at every corner, and signoff ran
  two corners at a time, so tt and then ff ran back to back with most cores idle; the model
  bench ran its ring points two bands at a time.
- The loop bench's settling run took a fixed 30 ps step over 2 us, though its fitted ring is
  counted in phase and has no 640 MHz waveform.

## Fix

Nothing is simulated less. The loop bench runs the whole core beside the fitted ring's runs,
the supply paths beside the preset and the model's build beside the block runs; the detector,
near-lock and divider runs go side by side in every bench that characterises the blocks; the
model bench runs its ring points four bands at a time; the whole-core decks use KLU (the same
waveforms to 1e-12 V over 40 ns at tt); the settling run lets the truncation error (trtol = 1)
set its step under a 250 ps ceiling, which tracked a tighter reference run better than the old
fixed step did. The next whole CI run took 50 min 5 s: spec checks 2246 s, faults 722 s.

## With the extracted ring

The two whole CI runs on the extracted ring took 63 min 14 s and 62 min 17 s (spec 2890 s, planted faults 780 s), against 50 min 5 s on the schematic.
Magic writes each gate finger as a device, which doubled the ring's cost until scripts/merge_fingers.py joined them; after that the bands, start-up, model and loop benches still read 10 to 30 % above their schematic figures in CI, and the start-up bench at ff (3732 s of CPU in its three cases) starts late, behind the 30 rejection samples, and ends last.
The model bench now runs its bands eight at a time, which took the faults from 893 s to 780 s, since the planted filter fault reruns it with the last corner alone.
That left the run about 2 minutes over its 60 minutes; with the resized regulator and the buffer runs with swapped supplies it took 65 min 5 s (spec 3155 s, faults 662 s).

## The start-up bench at ff

In the CI run on the extracted ring the start-up bench at ff took 3732 s of CPU in its three cases, against 897 s at tt.
Its coarse span (1.52 to 2.45 us, trtol = 50) took a median step of 49 ps at ff against 377 ps at tt in band 0 (20 steps a nanosecond against 3).
Runs of that case's deck to 1.62 us (outside the bench, about 200 s of CPU each) located it:

| change to the ff deck | steps from 1.52 to 1.62 us | CPU |
|---|---|---|
| none | 1726 | 200 s |
| reltol 3e-3 or 1e-2 in the coarse span | 1633, 1701 | 233, 235 s |
| chgtol 1e-13 in the coarse span | 1605 | 208 s |
| itl4 40 in the coarse span | 1726 | 206 s |
| gear integration in the coarse span | 1845 | 163 s |
| 25 °C instead of -40 °C | 392 | 73 s |
| prescaler replaced by its dummy | 1621 | 183 s |
| buffers' loads taken off | 1486 | 84 s |
| buffers taken off (300 fF on each phase) | 220 | 16 s |
| loads off, buffers' rail from an ideal source | 1510 | 80 s |
| loads off, buffers' kit resistors or capacitors made ideal | 1501 to 1519 | 77 to 82 s |
| loads off, 25 °C | 304 | 29 s |

So the buffers at -40 °C set the step; an output node rings in sign from one step to the next after each edge (0.17 V over vdd, then -0.11 V), the pattern of the trapezoidal rule on a stiff node, though gear integration did not take fewer steps either.
Taking the buffers off would change the ring's load and the figure, so the bench keeps them.
Of the integration settings, gear took the fewest CPU-seconds. The CPU of these runs moved with the load beside them (the same gear deck took 163 s in one batch and 112 s in another), so the two were run again side by side, alone on the machine: 100 s with second-order gear in the coarse span against 133 s with trapezoidal steps, for the whole run to 1.62 us, of which the first 1.52 us are the same in both.
xmu = 0.2 (151 s) and trtol = 500 (163 s) in the coarse span ran in the batch with the 112 s gear run.
The coarse span now runs with second-order gear and the fine spans with trapezoidal steps (benches/startup.py); the window that the row reads is unchanged.

| corner | min_mhz, trapezoidal | min_mhz, gear in the coarse span | cpu_s, gear |
|---|---|---|---|
| tt | 398.38 (CI run of 2026-12-21 on the resized regulator) | 398.19 | 1054 |
| ss | 312.79 (run alone) | 312.67 | 768 |
| ff | 555.82 (same CI run, 3868 s of CPU there) | 556.40 | 2756 |

The gear runs were `signoff sim signoff/bervane.toml startup --corner X --samples 0` with the three corners side by side (nine ngspice processes on eight cores), so their CPU is not a bench alone at tt either.

## Result

With the coarse span on gear and the ring points without the buffers' loads (note ring-runs-without-buffer-loads), the whole CI took 42 min 2 s (spec 1958 s, faults 489 s; CI of 2026-12-21 on the resized regulator).
The bands bench at ff fell from 1600 s to 476 s of CPU, the rejection samples from 3650 s to 2130 s in all, and the start-up bench at ff from 3868 s to 2466 s, each in CI under load.
Alone at tt the start-up bench took 519 s of CPU (allowance 600 s), and one rejection sample 34 s (allowance 90 s).

## The loop bench alone at tt

`signoff sim signoff/bervane.toml loop --corner tt --samples 0` on 556fe92 took 21 min 12 s and 2552 s of CPU, against the plan's 1500 s. The spacing bench ran beside it on four of the eight cores. The blocks, ring points and preset took the first two minutes. The two whole-core runs with and without ripple then ran side by side for 19 minutes, each 2.10 us long and about 1,080 s of CPU.

We looked for a shorter run that reads the same figure.

- The run is bound by the truncation error, not by the 30 ps ceiling on the step. The mean step was 24 ps. The first 0.4 us of the same deck took 240 s of CPU with the 30 ps ceiling and 263 s with 60 ps.
- The ripple run's first period is its settling. The slowest closed-loop pole at tt sits at 0.50 us (the filter's zero with the loop gain, from the bench's own parameters), and the difference between the rippled and quiet edges strays from a sine at the ripple frequency by 8 to 15 ps in the first 0.6 us against 3 to 6 ps after it. A window from 0.6 us read 38.8 ps where the bench's window from 1.02 us reads 35.5 ps. One period at 0.98 MHz is two of those time constants, so the settling can't be cut at tt.
- In the range configuration the ripple lies at 0.49 to 0.57 MHz and the runs are 3.5 to 4.1 us long. A settling of three time constants would shorten the run at ff_hot_low by a quarter but not at ss_cold, whose slowest pole (about 0.7 us) sets that configuration's last bench, so it was not built.
- The quiet run is the ripple run's baseline over the same window. Without it the preset's pull-in (the core ran 642.95 MHz at its preset) and the step's tail would stay in the difference.

The loop bench therefore stays over its allowance, and the whole run over its 75 minutes, on the pending list under ci_budget.

## The model bench's time-out

The CI run after 556fe92 did not finish within its 120 minutes, and the model bench at tt gave no figures there: it had not finished within its time-out of 20 minutes. Alone on the same tree it takes 4 min 53 s (`signoff sim signoff/bervane.toml model --corner tt`, the next day), and in the CI run on fdf1461 it took 16 minutes at ff. Its longest single simulation, the ring's 40 charge kicks in one transient, runs alone for about 150 s and is slowed most by the benches beside it. On the day of that CI run a spacing sample also took 190 to 224 s of CPU against 63 to 65 s since, so the machine was slower as well. The model bench's time-out is now 45 minutes in both configurations.

## Priority

The whole run on fdf1461 (2026-12-22, with the buffers' second stage at twice its width, since undone) took 3006 s for the spec checks of signoff/bervane.toml and 709 s for its planted faults, against 2283 s and 568 s on 80d3e0b. Over the spec checks the load average, logged every 30 s, ran from 2 to 19 on the 8 cores (median 9). The loop benches started 16 to 19 minutes in, behind the mismatch samples, and took 16 to 32 minutes. At tt the bench read 2981 s of CPU against 2552 s alone.

We then ran every simulation but the loop bench's at nice 5 (17c048e). The loop benches took 29 and 30 minutes at tt and ff against 32 and 31, and the spec checks 2981 s, so the loop's runs had not been short of cores. They were slower than alone because of the benches beside them on the same cores. The model bench at ff, at nice 5, ran past its 20 minutes and the run failed. The priorities were taken out again.
