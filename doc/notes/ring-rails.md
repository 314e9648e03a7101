# Ring core rails

The ring core's vss rail runs along the outer edge of the NMOS half and its vs rail along the outer edge of the PMOS half. Each rail is 1.6 µm of met1 with met2 of the same width on it, joined by a row of via1 at 0.5 µm pitch (305 cuts), under a met3 strap that covers the rail and the half's gate lines and is joined to the met2 by a row of via2 at 0.6 µm pitch (254 cuts). The eight stages sit side by side at an 18.9 µm pitch from x = 0 to 151.2 µm, and each stage's switches, latch and kick reach the rail through met1 columns from their sources. Each rail has a pin at either end, on met1 at x = 0 and on met3 at x = 152.2 µm, and the level above joins the two.

The plan (Bervane architecture, Verification) asks that the static drop from the pins to any stage stay under 1 mV at the highest ring current. It does not. By hand the middle stages sit 3.5 mV below the pins at 10.8 mA, and the resistive extraction reads 2.8 mV between stages at ff.

## Hand figure

| layer | width | sheet | per µm |
|---|---|---|---|
| met1 rail | 1.6 µm | 0.125 Ω/sq | 78.1 mΩ |
| met2 on the rail | 1.6 µm | 0.125 Ω/sq | 78.1 mΩ |
| met3 strap over vss | 4.7 µm | 0.047 Ω/sq | 10.0 mΩ |
| met3 strap over vs | 4.1 µm | 0.047 Ω/sq | 11.5 mΩ |

The sheet and via resistances are the nominal extraction values of the kit's Magic technology file (via1 4.5 Ω and via2 3.41 Ω a cut). The via rows come to about 4.3 Ω·µm between met1 and met3, so current changes layer within about 7 µm, and we take the three layers as one conductor: 7.96 mΩ/µm for vss and 8.86 mΩ/µm for vs, or 1.21 Ω and 1.35 Ω over the 152.2 µm between the pins.

With both pins at the same voltage and each stage drawing an eighth of the ring current at its centre, vs minus vss at each stage sits this far below the pins, per mA of ring current:

| stage | x1 | x2 | x3 | x4 | y1 | y2 | y3 | y4 |
|---|---|---|---|---|---|---|---|---|
| drop (mV/mA) | 0.080 | 0.200 | 0.281 | 0.322 | 0.323 | 0.284 | 0.206 | 0.087 |

The highest ring current is at ff in band 7 with vs held at 0.55 vdd + 0.2 V (1.2395 V). The ring row's deck, with the ring's vss current metered, read 10.78 mA at 1618.1 MHz on the capacitance-only extraction in the run below. By hand the middle stages then sit 3.48 mV below the pins, and the stages differ by up to 2.62 mV. At the spacing bench's 640 MHz point at tt (3.13 mA) the same figures are 1.01 mV and 0.76 mV.

## Resistive extraction

`make ring-rc` (scripts/ring_rc.py, outside CI, results in build/ring_rc) reads the GDS into Magic, extracts it once and writes the capacitance-only netlist and, after `extresist tolerance 10`, `extresist all` and `ext2spice extresist on`, the resistive one. The script fails unless vs and vss are each split into 16 nodes or more with resistors between them. The netlist holds 29,905 resistors; vs has 5,906 nodes and 9,734 resistors, vss 8,256 nodes and 12,825 resistors. Both pins of a rail are one node.

extresist puts each net's whole capacitance to ground on its pieces and keeps the couplings between labelled nets as well, so those are counted twice (124.3 fF on each phase node against 95.4 fF). The script therefore scales each net's capacitance to ground until the net's total equals that of the capacitance-only netlist of the same extraction, which holds the benches' 95.4 fF on each phase. Couplings to unlabelled nets end up as capacitance to ground. Magic writes its capacitors in a different order on each run, which moved the resistive ring's error_ps by 0.04 ps, so the script sorts them. The resistive netlists keep each finger as a device (588), where the benches join them (164), which moved the ring by 0.01 % (note ring-extraction).

Two resistive netlists are simulated: every net resistive, and the rails alone resistive with the pieces of every other net joined again. The script runs signoff's own nominal spacing run at tt, takes its header and cells with the ring_core subcircuit swapped, searches vctrl on the capacitance-only ring as the spacing bench does, and makes the bench's timed run on each netlist. A stage's supply is the mean over whole ring cycles of vs minus vss at its own source nodes (the rail pieces at the sources of its switches, latch and kick, found through its legs), averaged over those nodes.

## Results

One run of `make ring-rc` on 2026-12-21, 1042 s of CPU, on the tree after dcae1ce with the phase buffer whose input stage runs on vs. Spacing at tt, nominal, band 5:

| extraction | vctrl (V) | ring (MHz) | error_ps | change (ps) | stages differ (mV) | pins to lowest stage (mV) |
|---|---|---|---|---|---|---|
| capacitance only | 0.990 | 640.45 | 0.36 | | | |
| rails resistive | 0.990 | 635.08 | 0.91 | +0.55 | 1.15 | 3.17 |
| all resistive | 1.035 | 644.40 | 3.06 | +2.71 | 1.34 | 3.79 |

signoff's own spacing run in the same make read 0.356 ps, as the capacitance-only row. At vctrl = 0.990 V the fully resistive ring ran at 576.3 MHz, too slow for the 16 cycles that the bench's fixed run holds, so its vctrl was searched again in band 5 and its timed run was made at 1.035 V. That row differs from the others in vctrl as well as in the extraction.

The ring row's deck at ff (band 7, vs held at 1.2395 V), in the same run:

| extraction | ring (MHz) | ring current (mA) | stages differ (mV) | pins to lowest stage (mV) |
|---|---|---|---|---|
| capacitance only | 1618.1 | 10.78 | | |
| all resistive | 1116.3 | 7.80 | 2.76 | 8.21 |

In every run the middle stages (x4 and y1) sit lowest and the end stages highest, with y4 above x1.

At the resistive ring's 7.80 mA the hand figure gives 1.89 mV between stages against 2.76 mV extracted, and at about 3.1 mA 0.76 mV against 1.15 mV with the rails alone resistive. The extraction reads about 1.5 times the hand figure, and we did not find where the difference lies. The pins-to-stage figure also holds the path from the rail to each device's source, which is much the same for every stage. A DC solve of the extracted vs and vss networks alone (numpy, outside `make ring-rc`), with each stage's share of 7.80 mA drawn evenly from its source nodes, puts the end stages 5.9 mV (y4) and 6.6 mV (x1) below the pins and x4 8.7 mV below, with 2.87 mV between stages against the simulation's 2.76 mV.

## Spacing

With the rails alone resistive, each output's mean error moves by 0.5 ps or less, following the stage supplies (out1, out4 and out7 read +0.49 to +0.50 ps, against 0.07 ps or less on the capacitance-only ring). With every net resistive, out3 comes 2.97 ps late and out7 2.17 ps early on average, which the rails do not explain. The rest (phase wires to the pins, gate poly and contacts, and the higher vctrl) was not separated.

The fully resistive ring is also slower, 576.3 against 640.4 MHz at the same vctrl at tt and 1116 against 1618 MHz at ff in band 7, where the rails alone cost 0.8 % at tt. The gate resistors that Magic writes (1.74 kΩ for a 24.96 µm switch finger, about half of its poly, behind a 152 Ω contact) put each finger's terminal at its middle, which is more than the third of a finger's resistance that a distributed gate presents, so this part is overstated by an amount that was not checked.

## Outcome

The static drop misses the plan's 1 mV: 3.48 mV from the pins to the middle stages by hand at 10.78 mA, and 2.76 mV between stages extracted at ff (1.15 to 1.34 mV at the 640 MHz point at tt). The layout was not changed for that run. By the hand figure, a feed at the middle of each rail as well as at its ends (from a strap of the level above) quarters the along-rail drop to 0.87 mV at 10.78 mA, and a met4 strap over each rail as wide as the met3 one roughly halves what remains. The extracted drop between the rail and the sources, common to every stage, would need wider source columns as well. None of these was simulated.

Not run: the spacing bench at ss and ff and its mismatch samples on the resistive ring; the ring row, start-up and bands benches on it (its slowdown bears on ring_startup at ss, 314.8 MHz against 300 MHz on the capacitance-only ring in the last CI run); any of the layout changes above.

## Met4 straps and a middle feed

Each rail now has a met4 strap over its met3 strap, of the same width (4.7 µm over vss, 4.1 µm over vs), from x = 0 to 152.7 µm. Two rows of via3 at 0.6 µm pitch (254 cuts a row) join the two straps over the gate lines, clear of the via2 row. Each rail has a third pin, a met4 label at x = 76.1 µm, halfway between the end pins, which are as before. The phase bus and the phase wires did not change, and no met4 lies over them. The cell is still 169.0 × 81.1 µm. Magic joins the three labels of a rail into one net, and in the resistive extraction into one node.

### Hand figure

With met4 at 0.047 Ω/sq the four layers, taken as one conductor, come to 4.43 mΩ/µm for vss and 5.00 mΩ/µm for vs. The three pins are held at the same voltage and each stage draws an eighth of the ring current at its centre, as above:

| stage | x1 | x2 | x3 | x4 | y1 | y2 | y3 | y4 |
|---|---|---|---|---|---|---|---|---|
| middle feed, no met4 (mV/mA) | 0.040 | 0.080 | 0.081 | 0.042 | 0.038 | 0.080 | 0.081 | 0.043 |
| middle feed and met4 (mV/mA) | 0.022 | 0.045 | 0.045 | 0.023 | 0.022 | 0.045 | 0.046 | 0.024 |

At 10.78 mA the middle feed alone leaves the lowest stage 0.88 mV below the pins. With met4 as well this is 0.49 mV (y3), and the stages differ by 0.26 mV, which meets the plan's 1 mV.

The one-conductor figure assumes that current changes layer freely, but each end pin sits on one layer (met1 at x = 0, met3 at x = 152.2 µm). We therefore also solved the four layers as separate conductors joined by their via rows (via1 2.25 Ω·µm, via2 2.05 Ω·µm, the two via3 rows 1.02 Ω·µm), with each stage's share drawn evenly over its width on met1 (numpy, outside `make ring-rc`). At 10.78 mA:

| pins | layout | lowest stage below the pins (mV) | stages differ (mV) |
|---|---|---|---|
| as drawn | before | 5.82 | 3.74 |
| as drawn | met4 and middle pin | 1.77 | 0.75 |
| on every layer | before | 3.85 | 2.77 |
| on every layer | met4 and middle pin | 0.97 | 0.45 |

Scaled to the resistive ring's current, the drawn pins give 2.70 mV between stages before (at 7.80 mA) and 0.55 mV now (at 7.85 mA), against 2.76 mV and 0.49 mV extracted. The current changing layer near the single-layer end pins therefore accounts for most of the extraction's excess over the one-conductor figure. In this solve the lowest stage sits 1.77 mV below the pins as drawn, and 0.97 mV if the feed at each end reaches every layer.

### Resistive extraction

One run of `make ring-rc` on 2026-12-21, 1075 s of CPU, on the circuits of 45310df with the layout above. vs is split into 6,159 nodes and 10,240 resistors and vss into 8,509 nodes and 13,331 resistors, 30,917 resistors in all. Spacing at tt, nominal, band 5:

| extraction | vctrl (V) | ring (MHz) | error_ps | change (ps) | stages differ (mV) | pins to lowest stage (mV) |
|---|---|---|---|---|---|---|
| capacitance only | 0.994 | 643.43 | 0.16 | | | |
| rails resistive | 0.994 | 638.00 | 0.48 | +0.33 | 0.24 | 1.95 |
| all resistive | 1.037 | 643.47 | 2.94 | +2.78 | 0.26 | 2.33 |

signoff's own spacing run in the same make read 0.156 ps. The fully resistive ring ran at 579.4 MHz at vctrl = 0.994 V and was timed at its own point, 1.037 V. On the same circuits with the extraction from before the change, signoff's spacing run read 643.45 MHz and 0.11 ps. The capacitance-only row therefore differs from the run above (640.45 MHz, 0.36 ps) through the phase buffers, which changed between the two runs, and moves by 0.04 ps with the straps.

The ring row's deck at ff (band 7, vs held at 1.2395 V), in the same run:

| extraction | ring (MHz) | ring current (mA) | stages differ (mV) | pins to lowest stage (mV) |
|---|---|---|---|---|
| capacitance only | 1612.3 | 10.78 | | |
| all resistive | 1115.7 | 7.85 | 0.49 | 5.14 |

In every run x2 now sits lowest and y4 highest, and the stages beside the middle pin (x4 and y1) sit between them. The stages differ by 0.49 mV at ff against 2.76 mV before, and by 0.24 to 0.26 mV at tt against 1.15 to 1.34 mV. Most of the 5.14 mV from the pins is common to every stage (y4 sits 4.64 mV below the pins): the path from the rail to each device's source, and the layer change at the end pins. With the rails alone resistive the error moves by +0.33 ps against +0.55 ps before.

The ring core's sign-off (drc, lvs, ring_top and the planted fault) passes on this layout. ring_top reads 1151.8, 819.6 and 1612.3 MHz at tt, ss and ff, the same to 0.1 MHz as on the extraction before the change with the same circuits.

Not run: the spacing bench's mismatch samples and its ss and ff corners on the resistive ring, and wider source columns.
