# Phase spacing under mismatch

## Symptom

The first runs of the spacing bench (30 mismatch samples at tt, ring, buffers and loads at 640 MHz with the counters running, `signoff sim signoff/bervane.toml spacing --corner tt --samples 30`) read a worst single-cycle error of 7.43 ps against 6 ps, with 6 of 30 samples over the limit. Duty cycle was met (worst 0.93 %).

## Cause

Each miss is a fixed offset of one phase, the same in every cycle; the cycle-to-cycle part is 0.6 to 1.2 ps, of which 0.3 to 0.7 ps is out0's delay moving with the prescaler's state. The kit's mismatch is a threshold shift of each device, scaled by 1/sqrt(l w mult), and mult enters nothing else. Copies of the saved runs with mult raised on one group of devices at a time (mismatch of that group removed, the draws of every other device unchanged) split the error of the six worst samples:

| group | rms share over six samples and seven phases (ps) |
|---|---|
| ring, NMOS band legs | 1.49 |
| ring, NMOS base legs | 1.27 |
| ring, PMOS base legs | 0.66 |
| ring, PMOS band legs | 0.52 |
| ring, latches | 0.30 (0.76 in one sample) |
| buffers, second-stage NMOS (Xn2) | 1.13 |
| buffers, first-stage PMOS (Xp1) | 0.81 |
| buffers, rail follower (Xf) | 0.69 |
| buffers, output PMOS (Xp3) | 0.43 |
| series devices, switches, kick, drivers, regulator, bias, loads, divider, detector | 0.1 or less each |

The groups add up to the total within 0.11 ps rms. Over the 30 samples the ring's part was 1.4 to 2.5 ps rms a phase and the buffers' part 1.6 to 2.1 ps, uncorrelated. The odd phases carry the skew between the ring's two edge chains (the falling edges of p0, p2, p4, p6 with the rising edges of the odd nodes, against the other chain), 3.2 ps rms at the ring's nodes, of which the AC-coupled buffers pass about 0.65. Neither the ring nor the buffers alone could reach 6 ps: a linear model from these runs gave 6.08 ps with four times the ring's area and 6.82 ps with four times the buffers'.

## Attempts

Each attempt is the whole spacing bench at tt over the same 30 seeds, on the extracted ring. The extraction numbers its devices anew when the layout changes, so a given seed draws differently on each layout, and only the 30 together compare.

| attempt | design | worst (ps) | over 6 ps | mean (ps) | worst duty (%) |
|---|---|---|---|---|---|
| before | as landed | 7.43 | 6 | 4.79 | 0.93 |
| 1 | every phase-buffer transistor at twice its width, rail capacitor doubled | 6.59 | 2 | 3.81 | 0.46 |
| 2 | as 1, and the ring core at twice its width throughout (legs, switches, latches, kick), the regulator at twice its width with 44 pF on vs | 6.21 | 1 | 3.56 | 0.34 |
| 3 | as 2, and the latches at twice their ratio to the legs | 7.37 | 1 | 3.01 | 0.72 |

- Attempt 2 ran 20 % faster than the first ring at a held vs (the fixed wire and buffer load became a smaller share), so 640 MHz moved from band 5 to band 3, where fewer band legs are on and the legs match worse.
- Attempt 3 pulls the two edge chains together and slows the ring back to 5 % above the first ring (ring bench: 1158.6, 825.6 and 1620.8 MHz at tt, ss and ff), so 640 MHz is in band 5 again. The mean fell by 15 %, and 29 of 30 samples read under 5.1 ps, but one sample reads 7.37 ps. In that sample phase 0 comes about 3 ps early and every other phase is measured from it. Removing the mismatch of the ring's NMOS legs (every leg, in a copy of the run) takes its worst phase from 6.98 to 2.04 ps and the common 3 ps with it; removing the PMOS legs' or the latches' leaves 6.15 and 7.10 ps, and the buffers' 5.67 ps.

## Status after attempt 3

The design keeps attempt 3, which has the lowest spread of the three. The CI run of 2026-12-21 on 66ebda2 read the same figures seed for seed (worst 7.37 ps, the other 29 seeds at 5.07 ps or less, duty 0.45 to 0.72 %), and phase_spacing stays on signoff/pending with them.

What remains is the ring's NMOS legs at minimum length, which the start-up at ss needs (314.8 MHz against 300 MHz in the same run). A longer NMOS leg at the same current (w and l both 1.4 times, twice the area) would double the NMOS gate capacitance on every ring node, which by hand is a fifth to a third more load on the node and more than that 5 % margin; it was not simulated. A ring at three times the first width, with the regulator scaled with it, would add about half of the 4.2 mW that the doubling cost, near 12 mW at tt against the 14 mW limit, and was not tried.

The doubling's cost in the CI run: power at tt 9.97 mW (5.73 mW before; the 9 mW stretch goal is missed), the ring core 13,706 um2 (8,604 before), rejection at ss -37.2 dB (-38.7 dB before) with the output pole at 29.4 MHz (27.8 MHz before). Random jitter fell to 5.0 to 6.0 ps (6.2 to 7.2 before) and the ripple jitter at ss to 28.6 ps (37.5 before).

## Input stage

The phase buffers' input stage on the copy of vs brought the spacing bench to 3.0 to 22.8 ps over the 30 seeds (mean 10.4 ps), and a follower four times wider gave only 20.3 ps at worst in eight seeds.
In the worst seed the input stage's delay was the same in every buffer within 1.7 ps. The spread of 22 ps was from g to the output, and it followed the level that g settled at (0.970 to 1.023 V).
The input stage ran at 40 % duty, and the self-bias switch (a lone NMOS) rectified g's swing, so g sat high and the first stage's PMOS pulled a up from its quiet rail with little overdrive. The rising edge of a was slow, and the mismatch of the rail follower and of the first stage moved it by many picoseconds.

The input stage now runs near 50 % duty with the same gate charge, the self-bias switch is a transmission gate, the first stage's PMOS is low-threshold, and the coupling capacitor is 150 fF (Phase buffer supply sensitivity, under Input stage at ss, 1.71 V and -40 C).

| run | design | worst (ps) | over 6 ps | mean (ps) | worst duty (%) |
|---|---|---|---|---|---|
| first 8 seeds, spacing bench at tt, before | 295 fF input stage | 23.93 | 8 | 12.19 | 1.81 |
| first 8 seeds, the bench's script run directly on the earlier tree | new buffer | 5.09 | 0 | 3.61 | 1.24 |
| 30 seeds, spacing bench at tt | new buffer | 5.76 | 0 | 3.60 | 1.44 |

The ring's own phases read 0.9 to 3.6 ps in the same seeds.
Other blocks of the tree changed between the first row and the last, and seeds 1 to 3 of the old buffer on the later tree read 7.77, 11.01 and 8.95 ps, where the new buffer reads 4.93, 5.76 and 3.02 ps.
The capacitor's size was not the cause. With the other changes in place, 295 fF read 5.26 and 5.44 ps in seeds 1 and 2 and 150 fF read 5.59 and 4.97 ps (Phase buffer supply sensitivity, attempts 6 and 8), but 295 fF drifted 4.2 to 4.4 mV in the timed cycles and missed the bench's 3 mV settling check.

In the 30-seed run seed 1 gave no value. Its timed run ran at 646.51 MHz, 1.02 % from 640 MHz, against the bench's 1 % check. The search had stopped at 642.5 MHz, inside its 0.5 % tolerance, and the timed run reads 0.4 to 0.6 % above its search point. The old buffer reads 645.04 MHz in that seed on the same tree, and 645.8 MHz on the earlier one, so the check was already close there.

## The tail after the bias cell's power-down devices

The CI run of 2026-12-22 on 80d3e0b read 1.50 to 5.87 ps over the 30 seeds. The next commit added two minimum-size power-down devices to the bias cell (the search level's mirror and diode node), and the CI run of 2026-12-22 on 1d1b88c read 1.08 to 6.42 ps, with seed 24 over the limit; `signoff sim signoff/bervane.toml spacing --corner tt --samples 30` on the same tree read the same figures seed for seed (seed 24: 6.42 ps, worst phase 7, in band 6; seed 22: 5.87 ps; duty 1.06 to 1.41 %).

In seed 24 the ring's own phases read 1.12 ps, so the buffers carry most of the error. Both devices are off in operation; whether seed 24 moved through what the seed now draws or through a small shift of the search level (each sample's search lands in band 5, 6 or 7 at tt) was not separated. Either way the design's tail sits within about 0.6 ps of the limit, so a redraw can take it over or under.

The buffers' second-stage NMOS and first-stage PMOS, the largest buffer shares in the split above, were enlarged next (below).

## The buffers' second stage

We took the two largest buffer shares of the split above, each over the same 30 seeds with `signoff sim signoff/bervane.toml spacing --corner tt --samples 30` on 556fe92 with only the buffer changed. A rerun of that tree as it stood read the CI figures seed for seed.

| attempt | design | worst (ps) | over 6 ps | mean (ps) | worst duty (%) |
|---|---|---|---|---|---|
| before | as in the CI run on 1d1b88c | 6.42 (seed 24) | 1 | 3.71 | 1.41 |
| 4 | second stage at twice its width (Xn2 8 um, Xp2 16 um) | 5.97 (seed 24) | 0 | 3.83 | 0.95 |
| 5 | as 4, with the first stage, the rail follower and the rail capacitor also doubled | 7.48 (seed 22) | 4 | 4.73 | 2.35 |

- Attempt 4 took seeds 22 and 24 down by 0.42 and 0.45 ps and the duty error to 0.61 to 0.95 %. Other seeds rose (seed 11 from 2.43 to 3.89 ps, seed 6 from 4.82 to 5.59 ps), so the spread did not shrink. The wider second stage loads the first stage's output, and that stage's own mismatch counts for more.
- Attempt 5 moved the input stage's mean offset from about -20 mV to about -52 mV and the duty error to 2.0 to 2.35 %. The larger first stage loads g behind the 150 fF coupling capacitor, which passes less of the swing. That cause was not simulated on its own.

Attempt 4 then went through the whole CI (2026-12-22 on fdf1461). The spacing bench read the same 30 figures seed for seed, and start-up and rejection moved by less than 0.1 MHz and 0.1 dB. The cost was on the supply.

| figure (tt / ss / ff) | before | attempt 4 |
|---|---|---|
| buffer delay against vdd, model bench (ps/mV) | 0.070 / 0.112 / 0.063 | 0.100 / 0.123 / 0.069 |
| ripple on transistors at the loop bench's frequency (ps) | 35.5 / 25.7 / 23.7 | 46.2 / 31.0 / 27.3 |
| the model there (ps) | 22.0 / 24.5 / 25.7 | 19.4 / 24.6 / 48.4 |
| ripple_agreement (%) | 38.0 / 4.9 / 8.3 | 58.1 / 20.5 / 77.3 |
| ripple_jitter, model (ps) | 18.5 / 25.4 / 25.8 | 24.3 / 26.0 / 46.3 |
| power (mW) | 10.47 / 10.71 / 11.19 | 10.82 / 11.05 / 11.57 |

The before column is the CI run on 80d3e0b, except the tt ripple on transistors, which is the loop bench alone on 556fe92. The second stage runs on vdd and its input comes from the quiet rail, so a ripple on vdd moves its trip point against a's swing, and a's slower edge into the wider stage turns that into more delay. Well inside the loop bandwidth the loop takes out the delay that out and tap share, but at 1 MHz, half the bandwidth at tt, it takes out little of it. The model did not follow the change at tt and ff, so the ripple_jitter row would rest on a model that misses the transistors by 58 to 77 %.

The design keeps the buffer as it was before attempt 4. Attempt 4 put the worst seed 0.03 ps under the limit, less than the 0.12 ps by which a halved time step moves the bench's figure, and its mean rose. It bought that with a third more ripple on transistors at tt. phase_spacing stays on signoff/pending with seed 24 at 6.42 ps. The phases' spread is set by the ring's NMOS legs and the buffers' first stage as much as by the second stage, and none of the five attempts has brought the mean below 3 ps. A first stage with a larger coupling capacitor to drive a wider second stage, or a longer NMOS leg in the ring, are the next candidates. Neither was simulated.
