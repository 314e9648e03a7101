# Phase buffer supply sensitivity

The phase buffers sit on vdd, outside the regulator, so their delay against vdd goes straight into the ripple jitter above the loop bandwidth.
The ripple budget leaves them 0.25 ps/mV (10 ps peak to peak for 20 mV of ripple).
The first buffer (40 fF coupling, 600 kohm self-bias, a 0.5/1 um first inverter and two inverters to full swing) took 420 ps from ring node to sampler clock at tt, and about 240 ps of that was the first stage.
Its input g swings only about 0.8 V around the trip point, so neither device turned fully off and the stage fought itself through most of each edge.
The delay moved 0.47 ps/mV for slow ripple at tt and up to 0.82 ps/mV on the rising output edge for fast ripple.

## Design

We made two changes and kept the ports (vdd vss in out) and the polarity (out rises when the ring node falls).

- The first stage is six to seven times wider (3/7.5 um) behind 295 fF of coupling and 46 kohm of self-bias. It takes about 60 ps from g to its output at tt, and the whole buffer takes 145 to 153 ps.
- The first stage's PMOS runs from a rail of its own. A native follower (nfet_03v3_nvt, 6/0.5 um) with its gate behind 200 kohm and 520 fF (a pole near 1.5 MHz) holds the rail 90 to 115 mV under vdd, with 520 fF on the rail.

With the first stage on vdd, its trip point moved with the ripple while the coupled input did not.
The self-bias follows slow ripple, but with its time constant of tens of nanoseconds it can't follow ripple above a few MHz, so fast ripple shifted the rising and falling crossings of g in opposite directions.
That was most of the fast sensitivity of the rising output edge.
On the quiet rail the trip point follows only what the follower passes, which is a quarter to a half of the ripple at l = 0.5 and is set by its drain conductance near the edge of saturation.

The slow sensitivity that remains is spread over the three stages and scales with their delay.
At ss the first stage gives 0.06 to 0.08 ps/mV and each full-swing stage 0.04 to 0.06 ps/mV (screening bench, described under Runs).

## Results

Every figure is from the schematic, in a scratch testbench outside the repository described under Runs, and is the worst of the eight buffers.
Slow is the delay change between runs at vdd + 20 mV and vdd - 20 mV.
For the old buffer it is the settled delay 100 ns after each step of a +20 mV, -40 mV staircase, which is more than three of its 27 ns bias time constants.
Step is the delay change 0.3 to 3.5 ns after each step of that staircase, the worse of the two steps.
The 1 MHz and 20 MHz figures are the fitted amplitude of the delay for a 20 mV sine on vdd.
All four are in ps/mV, for the rising and the falling output edge.

| corner | buffer | slow | step | 1 MHz | 20 MHz |
|---|---|---|---|---|---|
| tt | old | 0.470 / 0.454 | 0.824 / 0.090 | 0.472 / 0.453 | 0.746 / 0.250 |
| tt | new | 0.153 / 0.170 | 0.070 / 0.089 | 0.132 / 0.155 | 0.063 / 0.089 |
| ss | old | 0.479 / 0.459 | 0.986 / 0.133 | not run | 0.926 / 0.274 |
| ss | new | 0.159 / 0.189 | 0.112 / 0.107 | 0.136 / 0.175 | 0.117 / 0.105 |
| ff | old | 0.314 / 0.314 | 0.522 / 0.112 | not run | 0.468 / 0.195 |
| ff | new | 0.118 / 0.139 | 0.041 / 0.070 | 0.107 / 0.130 | 0.035 / 0.068 |

A 50 MHz sine at ss gave 0.117 / 0.090 ps/mV with the new buffer.
The old buffer's 1 MHz runs were made at tt alone, because each 1.1 us run costs about 25 CPU-minutes and its bias follows 1 MHz fully, so its slow figure stands for 1 MHz at ss and ff.

The delay, duty cycle, spacing and power below come from the 125 to 300 ns window of the 20 MHz runs, where vdd averages its nominal value.
Spacing is the largest error of the eight rising output edges from kT/8.
Power is vdd times the mean current of the eight buffers and, after the plus sign, of their sampler, prescaler and dummy loads.

| corner | buffer | delay rise / fall | duty | spacing | power |
|---|---|---|---|---|---|
| tt | old | 419 / 428 ps | 49.95 to 50.00 % | 0.11 ps | 1094 + 299 uW |
| tt | new | 145 / 153 ps | 49.91 to 49.95 % | 0.01 ps | 1351 + 301 uW |
| ss | old | 525 / 560 ps | 51.26 to 51.33 % | 0.15 ps | 1030 + 282 uW |
| ss | new | 166 / 201 ps | 51.29 to 51.34 % | 0.01 ps | 1247 + 283 uW |
| ff | old | 303 / 295 ps | 48.77 to 48.81 % | 0.10 ps | 1175 + 321 uW |
| ff | new | 115 / 113 ps | 49.14 to 49.17 % | 0.01 ps | 1520 + 323 uW |

The eight buffers with their loads now take 1.65 mW at tt against their 2.0 mW budget (1.39 mW before).
Mismatch was not run, so the spacing and duty figures are nominal only.
At a fixed vs the new buffers change the ring frequency by -0.5 % at tt, +0.3 % at ss and -1.3 % at ff.
The held vs was therefore set again for 640 MHz (0.983 V at tt in band 5, 1.026 V at ss in band 7, 1.022 V at ff in band 1).

## Runs

The testbench holds vs from a source at the value that gives 640 MHz in the band that the loop locks in at that corner.
It runs ring_core with eight buffers, eight sampler loads, the prescaler on out0 and a dummy on the other seven, and 15 fF of route on each output, as in bervane_core.
The buffers and the loads draw vdd through separate meters.
Delay runs from the ring node crossing vs/2 to the output crossing vdd/2, with vdd taken at that instant.
The first 100 ns are left for the self-bias and the follower's gate to settle.
Each run has one ngspice thread and a 10 ps step limit. A 300 ns run cost 250 to 480 CPU-seconds and a 1.1 us run about 1450.

While sizing, we drove one buffer (with its sampler and dummy loads) from a repeating replay of one ring period recorded at each corner.
At about 25 CPU-seconds a run, it gave the same sensitivities as the eight-buffer bench within 0.02 ps/mV.

## Start-up

In the divider bench's ring run (band 7, vctrl = vdd, regulator and ring) at ss and -40 C, buffer 0's output first rose at 29.1 ns with the old buffer, and its frequency over 25 to 41 ns failed the bench's 0.5 % settling check.
With the new buffer the output first rose at 1.9 ns, and the frequency over 25 to 41 ns read 1316.9 MHz and passed the check.

The divider bench drives buffer 0 from a trapezoid at the ring's levels through 200 ohm.
At 2 GHz, with the levels of that ring run (-0.035 to 1.433 V) at ss and -40 C, the old buffer's output never switched in 57 ns.
The new one switched from the first edge, and its delay stayed within 2 ps of its final value from 2.5 ns on.
At tt with the bench's levels (-0.033 to 1.576 V), the old buffer's delay still moved by 33 ps over the first 20 ns and the new one's by 2 ps.

`signoff sim signoff/bervane.toml divider --corner tt` on the new buffer gave margin = 2 (the top of its search, every N still dividing at 3079 MHz) with ring_mhz = 1539.6, in 346 CPU-seconds.
The start-up, bands, hold, psr and loop benches were not run again.

## What did not work

These are screening-bench figures.

- A faster first stage alone (up to 4/8 um behind 400 fF, on vdd) brought the slow figure to 0.14 to 0.17 ps/mV at tt. The rising edge still moved 0.21 to 0.24 ps/mV for fast ripple at tt and 0.26 ps/mV for a 50 MHz sine at ss.
- A fast self-bias (8 to 20 kohm from the first stage's output) followed the ripple within a few nanoseconds (0.14 to 0.19 ps/mV for fast and slow ripple at tt with 8 kohm). That resistor, though, carries the full-swing first-stage output back through the coupling capacitor into the ring node (about 0.1 mA at 8 kohm, estimated), and it raised a buffer to 240 uW.
- The follower at 16 um passed more ripple than at 4 or 8 um (0.19 to 0.21 ps/mV on the rising edge at ss, against 0.14 to 0.16 at 8 um and 0.07 to 0.09 at 4 um). With its gate at vdd, a wide native device sits at the edge of triode. At l = 0.6 um it passes about a tenth of the ripple, but the rail sits 0.25 V lower, the rising edge slows by 50 ps at ss and the falling edge still moved 0.13 ps/mV.
- Low-threshold NMOS in the two full-swing stages gained only 5 to 8 % in the slow figure at ss.
- With an 8 um follower, a 10 um square rail capacitor let the rising edge move 0.17 to 0.19 ps/mV at ss, against 0.14 to 0.16 with 14 um.

The slow figure at ss (0.19 ps/mV on the falling edge) is now the closest to the target.
The larger first stage (3/7.5 um against 2/5 um) bought the last 8 % for 8 % more buffer power. Larger full-swing stages behind it gained another 3 % for 11 % more power, so we stopped there.

## Input stage at ss, 1.71 V and -40 C

The input stage on the copy of vs (Supply paths to the phases, under The ring's frequency followed vdd at a held vs) took the ring's load off vdd, but at ss, 1.71 V and -40 C the buffer delay read 557 ps and moved 1.29 ps/mV, against 0.22 ps/mV at tt.
Two things starved the first stage's pull-up there.

- The input stage ran at 40 % duty (32 % at ss and -40 C), and the self-bias puts g at the mean of a, so g sat high in its swing. Its lowest level was 0.45 V on a rail of 1.57 V.
- The self-bias switch was a lone NMOS. It opens on the upper half of g's swing, so it conducts in one direction only, and the rectified current held g a further 0.23 V above the mean of a at tt (one buffer driven by a 640 MHz trapezoid).

The standard PMOS of the first stage (about 1 V of threshold when cold) was left with 0.1 to 0.2 V of overdrive at the bottom of g's swing, so the rising edge of a took about 190 ps and followed the rail.

We made four changes, and the ports, the quiet rail and the power-down behaviour stay as they were.

- The input stage is 11/0.15 and 6.6/0.35 um (was 14/0.15 and 4/0.35). Its gate charge per ring edge is 26.86 fF against 26.78 fF at tt, and it runs at 48 % duty at tt (39 % at ss and -40 C).
- The self-bias switch is a transmission gate of low-threshold devices, 1 um each. g then sits 60 to 80 mV above the mean of a at tt (0.12 V with 0.42 um devices).
- The first stage's PMOS is low-threshold, 8/0.35 um, with a 5/0.15 um NMOS.
- The coupling capacitor is 150 fF (was 295 fF). It passes 0.82 of pin's swing to g and halves the self-bias time constant to about 9 ns, at no cost in delay.

### Results

Sensitivity and delay are characterise.buffers itself (two runs with the supplies swapped, 24 to 34 ns), called from a scratch script at the lock point of N = 16 that the model bench found at each corner, with the extracted ring. The ring frequency is from the same runs at that fixed vctrl.

| corner | delay (ps), before / after | ps/mV, before / after | ring at fixed vctrl (MHz), before / after |
|---|---|---|---|
| tt | 257 / 222 | 0.221 / 0.073 | 640.42 / 640.03 |
| ss_cold | 557 / 289 | 1.291 / 0.278 | 640.91 / 643.23 |
| ss | 270 / 263 | 0.110 / 0.115 | 640.91 / 639.97 |
| ff | 192 / 167 | 0.171 / 0.061 | 640.28 / 640.36 |
| ff_hot_low | 201 / 202 | 0.101 / 0.063 | 640.11 / 638.26 |
| ss_hot_low_passives | 258 / 259 | 0.143 / 0.120 | 640.47 / 639.46 |

The same script on a later tree, with other blocks changed and the same lock points, read 0.209 and 0.068 ps/mV at tt and 1.294 and 0.260 ps/mV at ss and -40 C (old and new buffer).
A model bench run at ss_cold on the old buffer read 1.39 ps/mV. The model bench was not run on the new buffer.
The output duty cycle in the same runs is 50.2 to 51.1 % at every corner, where the old buffer read 38.6 to 41.2 % at ss and -40 C.
The ring's load moves the ring by -0.3 to +0.4 % at a fixed vctrl, which is about 4 % of the buffers' input charge. At ss and -40 C that charge reads 21.90 fF against 22.77 fF.

In one run of 80 ns at the lock point, the eight buffers drew 2631 uW at tt (2576 uW before, +2.1 %) and 2014 uW at ss and -40 C (1913 uW before, +5.3 %), not counting their sampler and divider loads.
From the benches' start (pin at 0.4 vs, g at 0.58 vdd), every g came within 3 mV of its final level 29.7 ns in at tt and 24.9 ns in at ss and -40 C (26.5 and 28.1 ns before), and every pin 15.6 and 15.5 ns in.
g settles near 0.50 vdd at both corners, and pin near 0.48 vs at tt and 0.39 vs at ss and -40 C, so start levels of 0.50 vdd and about 0.44 vs would let the buffers settle sooner.

The standby bench at tt reads 0.98 uA (buffers 0.093 uA), against 0.91 uA (0.023 uA) before.
The low-threshold first-stage PMOS leaks in power-down, because it sits with no gate drive between the rail and a.
The standby run of the bench at ss reads 4.72 uA (buffers 1.52 uA) against 3.63 uA (0.43 uA), and at ff, 1.71 V and 125 C the buffers draw 53.5 uA against 23.5 uA. That crossing has no standby row.
The same PMOS at 10/0.5 um leaks no more than the old one, but it slowed the buffer to 254 ps at tt and 360 ps at ss and -40 C, and the sensitivity there rose to 0.35 ps/mV.

### Attempts

Every attempt is the characterisation above at tt and at ss and -40 C. Power is the eight buffers with their loads at the lock point (2851 and 2125 uW for the old buffer).

| attempt | change | tt ps/mV | tt delay (ps) | ss_cold ps/mV | ss_cold delay (ps) | tt power (uW) |
|---|---|---|---|---|---|---|
| 0 | old buffer | 0.221 | 257 | 1.291 | 557 | 2851 |
| 1 | input stage 10/0.15 and 6/0.35 um | 0.212 | 254 | 0.977 | 492 | 2786 |
| 2 | input stage 8/0.15 and 7/0.35 um (input charge -12 %) | 0.205 | 258 | 0.887 | 474 | 2766 |
| 3 | 1, and a standard PMOS beside the switch | 0.112 | 229 | 0.911 | 469 | 2775 |
| 4 | 0, and a standard PMOS beside the switch | 0.164 | 230 | 1.230 | 542 | 2809 |
| 5 | 1, low-threshold transmission gate, 1 um | 0.136 | 225 | 0.684 | 403 | 2829 |
| 6 | 5, first-stage PMOS low-threshold 10/0.35 um | 0.086 | 228 | 0.225 | 293 | 3029 |
| 7 | 5, that PMOS at 15/0.35 um | 0.060 | 225 | 0.220 | 281 | 3259 |
| 8 | 6, coupling capacitor 150 fF | 0.086 | 224 | 0.198 | 289 | 3054 |
| 9 | 6, self-bias 23 kohm | 0.083 | 221 | 0.245 | 291 | 3195 |
| 10 | 6, coupling capacitor 100 fF | 0.094 | 221 | 0.255 | 287 | 3090 |
| 11 | 8, input stage 11/0.15 and 6.6/0.35 um | 0.097 | 221 | 0.203 | 285 | 3063 |
| 12 | 11, first-stage PMOS 8/0.35 um | 0.075 | 224 | 0.302 | 295 | 2965 |
| 13 | 12, first-stage NMOS 5/0.15 um (kept) | 0.073 | 222 | 0.278 | 289 | 2911 |
| 14 | 13, standard NMOS in the switch | 0.064 | 221 | 0.248 | 287 | 2907 |
| 15 | 14, first-stage PMOS 10/0.5 um | 0.100 | 254 | 0.349 | 360 | 2880 |

- Attempts 1 and 2 gained little alone, because the switch still held g high.
- Attempt 6 missed the spacing bench's settling check (4.2 and 4.4 mV of drift against 3 mV in seeds 1 and 2), with 295 fF behind 46 kohm and the start levels above.
- Attempt 7 cost 14 % in power for 2 % in sensitivity, and attempt 9 cost 5 %.
- Attempt 11 restored the ring's load, which attempt 1 had cut by 8 %.
- Attempt 14 leaked the same as 13 in power-down, so the switch was not the leak.
