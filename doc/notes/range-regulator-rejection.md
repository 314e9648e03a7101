# Regulator rejection at the range crossings

## Symptom

The psr bench of the range configuration on 0c4d8da (`signoff sim signoff/bervane_range.toml psr --corner C`, one run at each crossing) reads:

| crossing | supply_rejection (≤ -35 dB) | where | output_pole (≥ 25 MHz) |
|---|---|---|---|
| ss_cold | -34.92 dB, missed | 100 kHz, 480 MHz point (band 0, vctrl 1.156 V) | 32.85 MHz |
| ff_hot_low | -38.29 dB | 100 kHz, 640 MHz point (band 3) | 38.90 MHz |
| ss_hot_low_passives | -23.03 dB, missed | 10.6 MHz, 480 MHz point (band 0, vctrl 1.149 V) | 35.81 MHz |

At ss_hot_low_passives the 480 MHz point is flat between -23.0 and -24.5 dB from 100 kHz to 100 MHz, and the replica's own output (vrep) reads -24.1 dB at 100 kHz, so the replica loop has almost no gain there.
The 640 MHz point at the same crossing reads -47.5 dB at 100 kHz and -40.1 dB at 100 MHz.
At ff_hot_low the row is met, but the mask misses by 11.7 dB below 3 MHz.

## Cause

We took the operating point of each .ac deck of those runs (same ring stand-in loads, same vctrl) and read every amplifier and pass device.
The constant-gm bias delivers 14.6 µA to the regulator at ss_cold, 32.5 µA at ff_hot_low and 37.4 µA at ss_hot_low_passives, against 20 µA nominal, and the amplifier's tail (sixteen units) follows it: 290, 747 and 727 µA against 320 µA.

| crossing, point | Xldo vds / vdsat (V) | Xp1 vds / vdsat (V) | Xp2 vds / vdsat (V) | vs at 100 kHz | vrep at 100 kHz |
|---|---|---|---|---|---|
| ss_cold, 480 | 0.743 / 0.245 | 0.164 / 0.107 | 0.446 / 0.085 | -34.92 dB | -38.09 dB |
| ff_hot_low, 640 | 0.314 / 0.625 | 0.390 / 0.217 | 0.344 / 0.206 | -38.29 dB | -34.10 dB |
| ss_hot_low_passives, 480 | 0.466 / 0.552 | 0.397 / 0.180 | 0.168 / 0.197 | -23.39 dB | -24.10 dB |
| ss_hot_low_passives, 640 | 0.471 / 0.547 | 0.415 / 0.184 | 0.276 / 0.184 | -47.54 dB | -45.00 dB |

Two things go wrong, both because the regulator's bias current moves 2.6 to 1 between these crossings:

- The amplifier's PMOS load (Xlda and Xldo, 30/0.75 µm) carries half of the tail. At 125 °C its source-gate voltage reaches 0.91 to 1.02 V and its saturation voltage 0.55 to 0.63 V, while vg sits only one pass-device gate voltage (0.29 V at ff_hot_low, 0.47 V at ss_hot_low_passives) under vdd. Xldo is in triode at both hot crossings, and its output conductance rises to 0.28 to 0.71 mS against 0.04 to 0.06 mS for the diode side, so the amplifier keeps a gain of about 6 to 17 (gm of Xinc over the conductance of Xldo). On the diode side da falls to 0.69 V at ss_hot_low_passives, which also takes the input cascode Xkr and the input device Xinr to the edge of triode at the 480 MHz point, where vrep and the tail sit highest.
- The cascode gate sits a diode drop of Xbd plus the bias current through Xrb (8.2 kohm) under vdd. That resistor drop is 0.14 V at ss_cold and 0.30 V at ss_hot_low_passives. At ss_hot_low_passives and 480 MHz, with 3.4 mA in the ring and vs at 1.144 V, Xp2 is left 0.168 V against its 0.197 V saturation voltage and is in triode. At ss_cold the same drop leaves Xp1 only 57 mV over its saturation voltage. To keep both devices about 0.1 V clear at all three crossings, the resistor drop would have to stay near 0.185 V.

At ss_cold the load sits at 0.96 V source-gate at -40 °C, Xkr is in triode (0.016 V against 0.093 V) and the rejection at 100 kHz is 0.08 dB short. A wider load alone lifts it (table below), but which device sets the gain there was not separated.

## Screening

Each line is a copy of the regulator in the .ac decks of the runs above (same ring stand-ins and vctrl), worst over 100 kHz to 100 MHz at each point.
The output pole comes from the same decks with the AC source on vctrl.

| version | ss_cold 480 / 640 | ff_hot_low 480 / 640 | ss_hot_low_passives 480 / 640 | poles (MHz) |
|---|---|---|---|---|
| as it is | -34.92 / -42.38 | -38.38 / -38.29 | -23.03 / -40.10 | 32.9, 38.9, 35.8 |
| load 60/0.75 um | -42.53 / -39.60 | -41.23 / -39.98 | -34.00 / -39.93 | 32.9, 38.9, 35.7 |
| load 120/0.75 um | -41.24 / -38.50 | -41.81 / -40.18 | -34.20 / -39.62 | 32.9, 38.9, 35.7 |
| load 120/0.75 um, Xrb 6 um | -37.78 / -35.22 | -42.43 / -39.81 | -37.63 / -40.61 | 32.5, 38.7, 35.4 |
| load 120/0.75 um, resistor drop held near 0.185 V | -43.81 / -40.85 | -42.27 / -39.31 | -38.53 / -40.53 | 33.1, 38.6, 35.2 |
| resistor drop held near 0.185 V alone | -35.62 / -43.43 | -37.52 / -37.92 | -22.99 / -41.68 | 33.1, 38.6, 35.2 |
| load 120/0.75 um, Xrb 7 um | -39.51 / -36.86 | -42.35 / -40.17 | -36.21 / -40.36 | 32.7, 38.8, 35.5 |
| load 120/0.75 um, Xp2 and Xr2 1.5 times wider | -42.15 / -39.52 | -39.78 / -38.97 | -31.67 / -37.81 | 32.5, 38.5, 35.2 |

The resistor drop held near 0.185 V is a stand-in for a circuit, not a design: Xrb's length is set at each crossing (10.8, 5.25 and 5.1 µm) so that the bias current of that crossing drops about 0.185 V across it.
A shorter Xrb at every crossing moves the problem to ss_cold, where Xp1 then sits 12 mV over its saturation voltage at 6 µm and the 640 MHz point reads -35.2 dB at 50 MHz.
Wider cascodes lower their gate-source voltage and the node under them with it, so Xp2 gains no drain-source voltage, and the larger drain adds coupling at 100 MHz.
With the wider load the worst frequency moves to 100 MHz at every crossing.

## Trials

Three copies of the regulator ran the psr bench (`signoff sim` of the range configuration at each crossing, and of signoff/bervane.toml with `--samples 0` at tt, ss and ff):

| version | ss_cold | ff_hot_low | ss_hot_low_passives | tt | ss | ff |
|---|---|---|---|---|---|---|
| as it is | -34.92 | -38.29 | -23.03 | -44.11 | -37.28 | -44.31 |
| A: load 120/0.75 um | -38.32 | -40.30 | -32.99 | -42.36 | -38.16 | -42.90 |
| B: A and Xrb 7 um | -36.70 | -40.20 | -34.89 | -41.45 | -38.20 | -41.82 |
| C: A and the resistor drop held near 0.185 V | -40.68 | -39.27 | -37.18 | | | |

The worst point is at 100 MHz in every run of A, B and C except B at ss_cold (53 MHz).
The output pole stays between 29.1 MHz (ss) and 41.7 MHz in every run, and the bench's transient check at 10 MHz agrees with .ac within 0.02 dB in each.
C is the stand-in of the screening (Xrb at 10.8, 5.25 and 5.1 µm, one copy for each crossing), so it is not a circuit.

- A (Xlda and Xldo four times wider, 16 fingers) or another way of keeping Xldo saturated is needed: it recovers 2 to 10 dB at the three crossings and the mask below 3 MHz at ss (-12.63 dB to -3.96 dB of margin), and costs 1.4 to 1.8 dB at 100 MHz at tt and ff, which stay 7 dB inside the row.
- B is the best that a change of Xrb alone gives: ss_hot_low_passives still misses by 0.11 dB, and Xp1 is left 29 mV over its saturation voltage at ss_cold in the screening. A fixed resistor can't serve both ends, because the bias current moves 2.6 to 1.
- The cascode gate drop must therefore stop following the constant-gm current. We propose to feed Xrb from a current set by a voltage over a res_high_po resistor, in the way the architecture builds the pump's reference, so that its drop is a fixed ratio of that voltage, near 0.185 V. The same current for the tail would also keep the load's saturation voltage from rising at 125 °C. This is a change to the bias cell and was simulated only as the stand-in C.

The wider load costs phase margin in the replica loop. A 10 mV step on vctrl in the screening decks (same stand-in loads) overshoots on vrep by 5.2 to 10.7 % at the hot crossings as the regulator is, and by 16.3 to 30.0 % with A (30.0 % at ss_hot_low_passives, 480 MHz point). vs itself shows no overshoot in either, because the main branch's output pole filters the step.
Neither 12 pF for the 8 pF compensation capacitor, nor Xrz at 200 or 500 ohm, nor a 80/0.5 µm load brought the overshoot under 18 % at ff_hot_low and 25 % at ss_hot_low_passives, so the compensation has to be set again together with A.

No change was made in circuits/regulator.spice. The model, loop, standby and mismatch runs were not made on A, B or C.

## Fix

The regulator's bias now comes from the pump's reference in the bias cell.
A second lvt follower (Xfrg, two units of Xfol) on the reference amplifier's output sinks ib_reg through seven pairs of Rref's units (res_high_po_1p41, 15.2 µm), so the bias is vref over 3.5 units, 20.4 µA at tt.
Xrb and Xrg in the regulator are three units each of the same kind, so Xrb's drop is 6/7 of vref (0.23 V at 1.8 V) at every corner.
In the screening decks below the bias reads 16.3 µA at ss, 25.5 µA at ff, 17.5 µA at ss_cold, 21.4 µA at ff_hot_low and 21.6 µA at ss_hot_low_passives, against 14.6 to 37.4 µA from the constant-gm core.

In the regulator:

- Xlda and Xldo are 120/0.75 µm (16 fingers), as in trial A.
- The compensation is Xcc at 16 pF (90 µm side) and Xrz at about 210 Ω (l = 0.6 µm), against 8 pF and 300 Ω.
- Xrb is three units, as above. Two units left Xp1 14 mV in triode at ss and cost 1 to 2 dB at 100 MHz.
- Xrg is three units, 0.27 to 0.37 V under vs. Two units left Xkr in triode at the 480 MHz point at ss_cold and ss_hot_low_passives.

Xrg's drop is not fixed. Xsg carries Xbm's copy of the bias, and Xbm runs 1.5 times Xbd's current at tt because its drain sits about 0.6 V lower, so the tail is about 470 µA at tt and not the 320 µA of the design.
The same ratio held before this change.

The psr bench on the changed files (`signoff sim signoff/bervane.toml psr --samples 0` at tt, ss and ff; `signoff sim signoff/bervane_range.toml psr` at each crossing) reads:

| corner | supply_rejection (≤ -35 dB) | worst at | output_pole (≥ 25 MHz) | before |
|---|---|---|---|---|
| tt | -42.48 dB | 44.7 MHz, 640 MHz point | 32.16 MHz | -44.11 dB |
| ss | -35.86 dB | 31.6 MHz, 480 MHz point | 28.91 MHz | -37.28 dB |
| ff | -45.44 dB | 56.2 MHz | 41.49 MHz | -44.31 dB |
| ss_cold | -42.83 dB | 39.8 MHz | 33.31 MHz | -34.92 dB |
| ff_hot_low | -37.28 dB | 53.1 MHz | 41.84 MHz | -38.29 dB |
| ss_hot_low_passives | -35.86 dB | 100 MHz, 480 MHz point | 35.35 MHz | -23.03 dB |

Every row is met, but ss and ss_hot_low_passives keep only 0.86 dB, both near the replica loop's crossover (30 to 100 MHz), where the amplifier has less current at ss with high resistors.
The bench's transient check agrees with .ac within 0.01 dB in every run.

The replica loop's overshoot comes from screening decks of our own (their ring stand-ins and vctrl, a 10 mV step on vctrl, overshoot on vrep), with the regulator as it was on the old bias and as it is now:

| corner, point | before | now |
|---|---|---|
| tt, 480 / 640 | 18.1 / 7.1 % | 6.4 / 0 % |
| ss, 480 / 640 | 10.7 / 1.6 % | 0 / 0 % |
| ff, 480 / 640 | 23.1 / 16.3 % | 16.7 / 13.4 % |
| ss_cold, 480 / 640 | 2.5 / 0 % | 3.7 / 0 % |
| ff_hot_low, 480 / 640 | 10.7 / 5.2 % | 0 / 0 % |
| ss_hot_low_passives, 480 / 640 | 7.6 / 9.5 % | 0 / 0 % |

The wide load with 8 pF and 300 Ω overshot by 22 % at tt and 34 % at ff, and a larger Xcc with a smaller Xrz brought it down, at a cost of about 1 dB near 30 MHz at ss.

On the changed files the standby bench at tt reads 0.91 µA (regulator 0.04 µA), and the model bench at tt reads regulator_nv_1mhz = 6.58 nV/√Hz, ripple_jitter 37.7 ps at 2.47 MHz with 18.6 ps through the regulator, and rj 5.86 ps.
The same model run reads bandwidth 3.13 to 3.18 MHz and Kn 2.92 to 2.96 /V, which we did not separate from the pump reference's own change.
The loop bench, the other benches at the crossings and the mismatch samples were not run on this version.

## After the pump reference moved to vdd / 7

With the pump reference at vdd / 7 instead of 2/13 vdd the regulator's sink fell from about 20.9
to 19.6 µA at tt, and the whole CI run's psr bench read -33.91 dB at ss (29.9 MHz, the 480 MHz
point in band 0 at vctrl 1.168 V), under the -35 dB row. The sink's units are now 13.2 µm long
instead of 15.2 µm (about 14 % more current, still pairs of Rref's kind and width, so the
regulator's drops keep their share of vref). The psr bench, each corner run alone on those
netlists, then read -43.20 / -36.08 / -46.84 dB at tt / ss / ff and -43.21 / -39.37 / -35.88 dB
at ss_cold / ff_hot_low / ss_hot_low_passives, with the output pole at 32.1 / 29.0 / 41.4 and
33.3 / 41.6 / 35.5 MHz. The margin at ss and ss_hot_low_passives is 0.9 to 1.1 dB.

