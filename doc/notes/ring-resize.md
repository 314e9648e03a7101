# Ring resized for its extracted wire

On the first extracted ring (note ring-extraction) band 0 at vmid fell to about 240 MHz at ss, against 300 MHz for ring_startup, because 62 fF of wire on each phase node came on top of about 230 fF of gates and drains.
Band 7 still reached 640 MHz with vs held at 0.55 vdd + 0.2 V, so the start-up in band 0 was the figure to recover.

We compared candidates on the schematic at ss with wire estimates of 35 to 75 fF a node (regulator, ring, buffers and loads; band 0 at vmid and band 7 with vs held):

| change | band 0 at vmid, 55 fF | band 7, vs held, 55 fF |
|---|---|---|
| none | 262 MHz | 670 MHz |
| NMOS legs at l = 0.15 (was 0.25) | 284 | 792 |
| latches at half width | 280 | 696 |
| base leg at 11 or 13 units | 267 | 708 to 741 |
| kick and dummies at half width | 263 | 673 |
| NMOS legs at 0.15 and half latches | 304.5 | 824 |

- The base leg gained nothing through the regulator, whose replica draws a fixed share of the expected ring current, so vs sagged 46 to 81 mV.
- The half-width kick held p0 only at 0.6 vs in band 7 and the ring then failed to start in one case, so the kick stayed at its strength.
- At a fixed vs of vmid + 20 mV and 75 fF, scaling every ring device by 1.3 raised band 0 from 289 to 325 MHz. Standard-threshold PMOS legs at l = 0.15 gave the same band 0 (326 MHz) and were not taken.

The ring first took NMOS legs at the minimum length, latches at half their former width and every device 1.3 times wider, and the layout was redrawn from the same script with these sizes (65 fF of wire a node).
In the psr bench at tt that ring stalled in band 0 at vctrl = 1.0 V (vs = 0.97 V): after the kick it made one turn and settled with p0 at 0.40 V and p4 at 0.69 V, each stage's drive held by the opposite latch.
The same deck with latches of full width ran at once, so the latches went back to their former share of the drive (1.3 times their first width, with the rest of the ring).
The start-up bench's cases (every node at 0, and the latched pattern) had not shown the stall.

The final ring therefore has NMOS legs at l = 0.15, latches of the same share as before and every device 1.3 times wider than the first ring (66.6 fF of wire a node, 8604 um2).
It draws about 1.4 times the former current, and with the old replica vs sat 41 mV (ss) to 115 mV (ff) below vctrl in band 0.
Widening the replica's base leg by 1.52 and its unit legs by 1.6 puts vs about 44 mV above vctrl at ss and 5 and 32 mV below it at tt and ff in band 0 at vmid (interpolated from runs at 1.35, 1.5 and 1.65 on the extracted ring, 120 ns each).
The spread between corners is wider than before (the replica's legs keep their long devices); at a base factor of 1.35 band 0 at vmid ran only 290 MHz at ss.

On the extracted, resized ring (signoff sim of each bench alone, 2026-12-21):
- ring bench, band 7 with vs held: 777.6 MHz at ss.
- start-up bench at ss: 313.0 MHz in band 0 (latched case 313.0 MHz, band 7 560.3 MHz), against 312.7 MHz on the schematic before the resize, so the margin at ss is 4 %, as it was.

NMOS legs at the minimum length add flicker noise to the ring, which the model's random-jitter estimate takes from the same extracted netlist (6.0 to 7.3 ps against 6.8 to 7.7 ps before).

In the CI run on the layout the loop bench read Kn at the lock point of 2.69, 2.11 and 2.67 /V at tt, ss and ff (2.54, 1.99 and 2.48 /V on the schematic ring), and the model bench put the bandwidth at 2.07 to 3.20 MHz with at most 1.44 dB of peaking.
These stay inside 1.2 to 3.6 MHz and 2 dB, so the pump current, R, C1 and C2 were kept rather than reset from the new gain.
Three rows were missed in that run: supply_rejection at ss (-34.97 dB, -41.5 dB before) and over the mismatch samples (-34.56 dB at worst), and ripple_jitter at ss (63.0 ps, ring path 70.3 ps) and ff (94.7 ps, phase buffers 84.1 ps with 0.97 ps/mV).
The heavier ring lowered the regulator's rejection, which the regulator was resized for (note regulator-heavier-ring).
The buffers' eightfold sensitivity at ff was the bench's fit of self-bias drifts that had not settled, not the buffers (note buffer-sensitivity-fit).
