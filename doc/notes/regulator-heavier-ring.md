# Regulator for the resized ring

## Symptom

After the ring was resized for its extraction (note ring-resize), the psr bench read -34.97 dB at ss at 47 MHz against -35 dB, and the rejection samples at tt reached -34.56 dB (CI run on the extracted ring, 2026-12-21).
The model bench read 63.0 ps of ripple jitter at ss against 60 ps, 70.3 ps of it on the ring path: the rejection at ss was only -42.8 dB from 100 kHz to 3 MHz, against -52.5 dB at tt and -67 dB at ff.
A psr run at ss with its 30 mismatch samples (`signoff sim ... psr --corner ss`, a check while working, not a row) read -36.66 to -32.30 dB, 16 of 30 above -35 dB.

## Cause

The resized ring draws 1.66 to 1.84 mA at ss, about 1.4 times the current that the pass devices were sized for, with the same 0.54 V left for both of them at ss and 480 MHz.
The cascode's gate sits a fixed drop below vdd, so a denser current raises the cascode's gate-source voltage and takes that much from Xp1's drain-source voltage, which brings Xp1 toward triode.
The ring's branch and the replica's then run at different distances from triode, and the replica loop holds the replica's output but not vs.
The operating points of these runs were not read device by device; the screening below bears the reading out, since widening the pass devices and raising the amplifier's gain each gave back rejection below 3 MHz.
Above 30 MHz the rejection is the divider between the cascode's drain capacitance, whose gate and well follow vdd, and the 15 pF on vs in parallel with the ring.

## Screening

Each line is a copy of the regulator in the psr bench's .ac decks, with the ring stand-ins (load resistor and capacitor) of the CI run at tt and ff and of the ss run above, at 20 points a decade.
The worst is over 100 kHz to 100 MHz and over the two operating points (480 MHz in band 0 and 640 MHz in the searched band); "1 MHz" is the 640 MHz point, the lock point of N = 16 that sets the ring path of the ripple jitter.
The samples are tt 4 (the worst at tt in that CI run) and ss 24 (the worst at ss).

| version | tt | ss | ff | ss at 1 MHz | tt 4 | ss 24 | pole at ss |
|---|---|---|---|---|---|---|---|
| as it was | -36.98 | -34.97 | -36.98 | -42.2 | -34.56 | -32.30 | 44.7 MHz |
| A: 22 pF on vs (105 um square) | -38.95 | -36.62 | -39.20 | -42.2 | -36.33 | -33.96 | 28.2 MHz |
| B: pass devices and their replica 1.4 times wider | -38.15 | -35.52 | -38.62 | -43.1 | -36.55 | -34.52 | 44.7 MHz |
| C: A and B | -40.63 | -38.32 | -40.94 | -43.1 | -38.95 | -36.95 | 28.2 MHz |
| C, cascode wells on a filtered vdd (200 kohm, 2 pF) | -31.69 | -30.44 | -31.70 | -40.7 | -29.34 | -28.07 | 28.2 MHz |
| C, cascodes l = 0.5 um, 1.43 times wider again | -35.38 | -36.85 | -31.35 | -43.2 | -31.67 | -34.02 | 25.1 MHz |
| C, amplifier loads 20/1 um | -39.40 | -37.52 | -39.66 | -47.9 | -37.83 | -36.64 | 28.2 MHz |
| C, bias resistor 9.5 kohm, loads 20/1 um | -40.69 | -36.29 | -41.14 | -48.0 | -39.61 | -36.60 | 28.2 MHz |
| the same, loads 15/1 um | -40.85 | -34.27 | -41.35 | -48.9 | -39.76 | -35.71 | 28.2 MHz |
| the same, loads 30/2 um | -36.63 | -31.44 | -36.94 | -50.8 | -35.64 | -32.79 | 28.2 MHz |
| C, bias resistor 8.2 kohm, loads 15/0.75 um | -40.97 | -37.78 | -41.36 | -46.6 | -39.63 | -37.48 | 28.2 MHz |
| the last, with finger counts set for 20 and 30 um fingers | -42.39 | -38.52 | -43.01 | -46.6 | -40.76 | -38.25 | 28.2 MHz |

The filtered well moved the cascodes' threshold by their body effect and took their headroom.
Longer cascodes, or an amplifier with more gain than 15/0.75 um loads give, squeezed the 480 MHz point at ss, where vs is highest: its rejection below 3 MHz fell to -31 to -37 dB in some samples.
The pole column reads the first point of the 20-a-decade sweep below -3 dB, so it reads low.

## Fix

The last line of the table, in circuits/regulator.spice:

- Xp1 and Xp2 1.4 times wider (1520 and 1134 um) and their replica with them (225.2 and 168 um, 6.75 to 1 as before), so that the ring's current runs at the density of the first design.
- 8.2 kohm in the bias branch (was 7 kohm), 0.16 V of drop between the cascode's gate and the diode.
- Amplifier loads 15/0.75 um (were 10/0.5 um): more gain, which sets the rejection below 3 MHz.
- 22 pF on vs (was 15 pF). The output pole falls with it; it must stay above 25 MHz.

## Results

`signoff sim signoff/bervane.toml psr --corner ss --samples 0` (schematic regulator, extracted ring): -38.71 dB at 100 MHz, output pole 27.84 MHz (at least 25 MHz), vs 23 and 52 mV above vctrl at the two points, the transient check at 10 MHz -44.30 dB against -44.31 dB from .ac; 91 s of CPU.
`signoff sim signoff/bervane.toml model --corner ss --samples 0`: ripple_jitter 37.5 ps (was 63.0), its ring path 40.2 ps (was 70.3), with the worst ripple at 1.96 MHz; random_jitter 7.15 ps; bandwidth 2.90 to 3.24 MHz, peaking 0.95 dB; 583 s of CPU.
The psr bench at tt and ff, its samples and the other benches were not run on this regulator before the CI run; their figures are in the README from that run.
The output pole at ss keeps 11 % over its limit; more capacitance on vs would take that margin.
