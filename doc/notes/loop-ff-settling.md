# Slow settling at ff

## Symptom

The loop bench's settling run (fitted ring and divider, the rest on transistors, 1 ns step)
needs 27 reference cycles at ff before the error stays within 100 ps, against 8 at tt and
ss. The error crosses zero near cycle 11, overshoots to +117 ps near cycle 21 and then
decays over about 20 cycles.

## Cause

The loop is a type-2 loop whose phase error, after a phase step, overshoots by an amount set by
its damping and then decays with the filter zero, R C1. The damping is
zeta = (R C1 / 2) sqrt(Icp Kvco / (N (C1 + C2))). From the model bench's parameters at N = 16
(runs of `signoff sim signoff/bervane.toml model` at each corner, 2026-12-21, schematic):

| corner | Icp | Kvco | R | C1 | G = Icp R Kn | fn | zeta | R C1 |
|---|---|---|---|---|---|---|---|---|
| tt | 20.4 uA | 1620 MHz/V | 4707 ohm | 160.0 pF | 0.243 | 0.56 MHz | 1.33 | 0.75 us |
| ss | 22.1 uA | 1274 MHz/V | 5631 ohm | 179.5 pF | 0.248 | 0.49 MHz | 1.56 | 1.01 us |
| ff | 20.2 uA | 1584 MHz/V | 3942 ohm | 141.5 pF | 0.197 | 0.59 MHz | 1.03 | 0.56 us |

ff has the low passives: R is 16 % and C1 12 % below tt, so zeta falls to about 1.0 and the
overshoot roughly doubles. The overshoot then decays with R C1 = 0.56 us, 22 reference cycles,
which is why the error needs two to three dozen cycles to stay within 100 ps. The linear loop
shows the same: peaking is 1.52 dB at ff against 1.08 dB at tt and 0.91 dB at ss. At 100 ps
the threshold of cycles_to_lock sits just below the ff overshoot, so the count jumps from 8 to
27; the lock row itself (error over the last ten of 80 cycles) reads 9.8 ps at ff.

## The model

The loop bench now runs the model's own settling from its lock point with the same 1 ns step
and 80 cycles (model_cycles_to_lock, model_lock_error_ps). Runs of
`signoff sim signoff/bervane.toml loop` at each corner, 2026-12-21, schematic:

| corner | fitted run: cycles, peak overshoot | model: cycles, peak overshoot | agreement over 20 transistor cycles |
|---|---|---|---|
| tt | 8, +54 ps | 21, +113 ps | 2.4 % |
| ss | 8, +28 ps | 7, +92 ps | 4.1 % |
| ff | 27, +117 ps | 34, +168 ps | 2.4 % |

The model shows the slow settling at ff (34 cycles, the largest overshoot of the three). It
overshoots 40 to 60 ps more than the fitted run at every corner, which at tt lifts it over the
100 ps threshold. Against the loop with every block on transistors, which is what the agreement
row compares, it stays within 2.4 to 4.1 % over the 20 cycles that run has. The fitted run
replaces the ring, buffers and divider by a straight-line fit of frequency against vs from the
two ring points nearest the lock point; where that fit departs from the ring near the lock
point was not run down.
