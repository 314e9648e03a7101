# Supply paths to the phases

The ripple budget first counted the ring only through the regulator's rejection, and the phase buffers, divider, detector and pump by their own delay against vdd.
Stepping vdd by 50 mV in transistor runs, each against the same run without the step, found three more paths.
Each was large enough to break the ripple row, so we removed most of each in the circuit and the model carries what is left.

## The ring's frequency followed vdd at a held vs

With vs held by a source at 1.0 V in band 5, the ring slowed after the step and was still slowing 290 ns later.

| corner | ring, old buffer (ppm at 10 / 50 / 100 / 200 / 290 ns after the step) | ring, input stage on vs (ppm at 290 ns) |
|---|---|---|
| tt | +84 / +309 / +471 / +636 / +691 | -30 |
| ss | +243 / +364 / +440 / +526 / +563 | -28 |
| ff | +24 / +290 / +474 / +606 / +647 | -94 |

A positive figure is a longer period.
The ring drove each buffer's 295 fF coupling capacitor, behind which sat the self-biased first stage on the quiet rail.
The rail follows vdd through its native follower, fully at DC and through a 1.5 MHz gate filter (200 kohm, 520 fF), and the first stage's gate-drain charge moves with it on every edge.
The ring saw that charge almost whole through the much larger coupling capacitor.

Each buffer now starts with an inverter (nfet_01v8_lvt 14/0.15 um, pfet_01v8_lvt 4/0.35 um) that drives the coupling capacitor, so the ring is loaded only by that inverter's gate.
The ratio of 14 to 4 puts the input stage's trip point under the middle of the ring's swing, which brings the output duty to 48.3, 51.3 and 48.2 % at tt, ss and ff (spacing bench, nominal).
The input stage runs at 40 % duty and the self-biased first stage at 60 %, so the benches start the coupling capacitors near 0.4 vs and 0.58 vdd, and the spacing bench now settles for 40 ns.

## The ring's supply current followed vdd

With the input stage on vs, the same mechanism moved into the current that the ring and buffers draw from vs.
Each edge of the first stage's output moves its gate-drain charge through the coupling capacitor, and that output swings the rail, which follows vdd.
At a held vs of 1.0 V at tt the eight input stages drew 1.8 uA more at once and 3.3 uA more after 250 ns for the 50 mV step.
The regulator feeds the ring open-loop through its pass devices, so its output resistance (about 75 ohm with the ring) turned this into ripple on vs.
In the transistor loop at tt, with 20 mV at 1.77 MHz on vdd, vs moved 0.10 mV against vdd, -46.8 dB, where the .ac with psr's ring stand-in gave -57 dB, and out0 moved 55.8 ps peak to peak against the model's 23.1 ps (ripple_agreement 59 %).
A transient of the regulator with the real ring and buffers, vctrl held, read -46.5 dB at 1.77 MHz.
The stand-in draws a current that follows vs alone.

Three circuit answers were tried, each with the model bench at tt.

| buffer input stage | vs current against vdd (uA/mV, prompt and slow) | ripple_jitter (ps) | buffer delay (ps/mV) |
|---|---|---|---|
| on vs | 0.036 and 0.066 (step runs) | 76.3 at 0.93 MHz | 0.09 |
| on vs, with a neutralising inverter and 11 fF from the rail back to g | 0.018 and 0.005 | 54.5 at 0.96 MHz | 0.40 |
| on a native follower from vdd with its gate on vs | 0.016 and 0.007 | 41.7 at 1.12 MHz | 0.26 |

We kept the follower (nfet_03v3_nvt 8/0.5 um with 2 pF on its output, vb).
The input stage's charge then comes from vdd, and vs only sets vb's level through the follower's gate.
The neutralising capacitor, tried on the old buffer without the input stage, moved the ring from +587 ppm to -485 ppm at 2.0 um, too steep to trim over the corners.
The follower's drain-induced lowering lets vb move 7 % of vdd, which takes the buffers' delay against vdd from 0.09 to 0.26 ps/mV, just over the plan's 0.25.
A longer native (l = 0.8 um, where the kit's native model has a bin) moved vb 4 % but sat 0.18 V lower and did not lower the total.

## vdd into vctrl

With the pump off, the filter on vctrl and the regulator on the ring, the same step kicked vctrl at once and the kick decayed with R C2 into C1.

| corner | old: vctrl 1 ns after the step (mV) | with the input cascodes (mV) |
|---|---|---|
| tt | +0.45 (regulator alone +0.38, pump alone +0.07) | +0.14 |
| ss | +0.41 | +0.15 |
| ff | +0.50 | +0.14 |

The regulator's input device Xinc (lvt, 144/0.5 um) has its drain on vg, and vg follows vdd through the 8 pF compensation capacitor by design, so that the pass devices' gate-source voltage holds.
Its gate-drain capacitance carried the step into C2 (about 40 fF once the regulator was doubled).
Native cascodes (nfet_03v3_nvt, as wide as the input devices) now hold both input drains near vs - 0.25 V, with their gate 0.22 V under vs from 11 kohm and one 20 uA unit of the tail mirror, decoupled by 2 pF.
With the gate 0.15 V under vs, at vctrl = 0.955 V at tt the input device kept 0.42 V across it and the cascode 0.51 V, and at 1.25 V 0.37 and 0.17 V.
At ss, though, vg sits lower, and the cascodes left saturation at the psr bench's 480 MHz point (band 0, vctrl 1.16 V): the rejection there fell to -34.5 dB at 100 kHz, against the -35 dB row.
With 0.22 V the same point reads -37.3 dB (at 100 MHz), and 0.30 V read -35.8 dB, where the input devices run short of drain voltage.
Above the cascodes' range the coupling returns, but the loop locks near vmid.
What is left is the pump's output devices and a slower dip as the tail moves with the regulator's recovery: 8.1, 6.9 and 9.2 fF at 100 kHz at tt, ss and ff as an equivalent capacitance (vctrl_coupling_ff, CI run of 2026-12-22 on 56b022e).
With the cascodes and the buffers' input stage on vs, the psr bench's worst rejection at tt read -44.2 dB (at 100 MHz), where it had read -39.1 dB.

## What the model can't resolve

The ring and buffers' supply current against vdd that is left with the follower is small, and the step runs don't resolve it.
At tt, on the same netlists, the prompt and slow parts read -0.005 and +0.024 uA/mV with the step at 40 ns, -0.006 and +0.026 uA/mV with it at 47 ns, and -0.0015 and +0.0057 uA/mV for a step of 100 mV instead of 50 mV.
The model bench in the CI run of 2026-12-22 on 56b022e read +0.030 and -0.027 uA/mV at tt, +0.023 and +0.010 at ss and 0.000 and -0.007 at ff, each at its own lock point.
With the regulator's output resistance of about 75 ohm, 0.02 uA/mV is about 30 uV of vs for 20 mV of ripple, which is as large as the regulator's own feedthrough near 1 MHz, so the model's ring path moves with the figure.
psr's stand-in load, whose current follows vs alone, is itself uncertain here: at ff its .ac reads -50.6 dB at 1 MHz, and the transistor loop there moved half as much as a model on that figure predicts.
A transient of the regulator with the real ring and buffers at a few frequencies below 3 MHz would settle both, at about 500 s of CPU at each corner, which the model bench's allowance does not hold.

## In the model

The linear ripple sweep and the real-number model both carry the ring through vs, the ring's load and vctrl beside the buffers, the divider, the detector and the pump.
In the CI run of 2026-12-22 on 56b022e the model bench reads ripple_jitter 35.4, 28.3 and 47.3 ps at tt, ss and ff (at 2.0, 39.3 and 0.77 MHz).
At tt the ring through vs gives 23.6 ps of it, the buffers 12.4 ps, the divider 4.4 ps, the ring's load 4.3 ps, vctrl 4.2 ps and the detector 1.8 ps (paths alone, peak to peak; they add as complex numbers).

The loop bench runs the whole transistor loop again with 20 mV on vdd at the model's worst frequency from half the bandwidth to fref/2, from the same preset and step, for two ripple periods, and compares out0 edge by edge with the same run without ripple over the second period.

| corner | ripple frequency (MHz) | transistors (ps) | model (ps) | ripple_agreement (%) |
|---|---|---|---|---|
| tt | 1.35 | 32.3 | 40.0 | 23.6 |
| ss | 2.68 | 24.6 | 25.3 | 2.6 |
| ff | 1.01 | 26.8 | 47.3 | 76.4 |

The same comparison at tt gave 55.8 ps on transistors against 23.1 ps in the model before the model had the new paths and the buffers their input stage, and 43.0 against 42.6 ps with the paths on one-pole fits.
The model is now too high at tt and ff, through the ring's path (previous section), and ripple_agreement is on the pending list.
The transistor runs read under 60 ps at their frequencies at the three corners; the ripple_jitter row is judged on the model's sweep.

## Cost

The input stage costs phase spacing.
It drives the 295 fF coupling capacitor from about 1 V through 14/0.15 and 4/0.35 um devices, so its edges are slow and its drive mismatch moves both edges of a phase together.
Over the 30 mismatch seeds at tt the spacing bench reads 3.0 to 22.8 ps (mean 10.4 ps), where it read 7.37 ps at worst (mean 3.0 ps) before, and the ring's own phases read 0.9 to 3.6 ps.
A follower four times wider moved the worst of eight seeds only from 22.8 to 20.3 ps, so the follower's threshold is not the main part.
A smaller coupling capacitor, which the input stage's full swing allows, with a stronger input stage is the next step; it was not tried.
Duty cycle stays within 1.6 to 2.3 % over the same seeds.
The eight input stages, followers and taps add about 0.35 mA, and power at tt reads 10.60 mW (9.97 before).

## Runs

The step runs were scratch decks outside the repository: the extracted ring, eight buffers with samplers, prescaler, dummies and counters on a held vs (ring paths), and bias, pump, filter, regulator and ring (vctrl path), 50 mV on vdd at 100 ns in 1 ns against the same run without it, at tt, ss and ff with vctrl at 0.955 V.
The model and loop figures are from `signoff sim signoff/bervane.toml model --corner tt` and `... loop --corner tt` on the tree as committed with this note; the CI run in the README gives every corner.
