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

The ring now has NMOS legs at the minimum length, latches at half their former width and every device 1.3 times wider, and the layout was redrawn from the same script with these sizes (65 fF of wire a node, 8604 um2).
The ring then draws 1.37 times the former current, and with the old replica vs sat 41 mV (ss) to 115 mV (ff) below vctrl in band 0.
The replica's base leg was widened by 1.35 and its unit legs by 1.6, which put vs 25.5 mV above vctrl at ss and 23.7 and 51.4 mV below it at tt and ff in band 0 at vmid (extracted ring, 120 ns runs).
The spread between corners is wider than before (the replica's legs keep their long devices), and no width choice brings tt and ff back to their former offsets while ss stays within 30 mV.

On the extracted, resized ring (signoff sim of each bench alone, 2026-12-21):
- ring bench, band 7 with vs held: 1149 / 812 / 1622 MHz at tt / ss / ff.
- start-up bench at ss: 309.6 MHz in band 0 (latched case 309.9, band 7 567.0), against 312.7 MHz on the schematic before the resize. The margin at ss is 3 %, as it was on the schematic.
- bands bench at ss: band_low 331.4 MHz, band_high 1068 MHz, overlap 91.1 %, band 0 at vmid 310.9 MHz.
- psr bench at ss: worst rejection -37.0 dB at 50 MHz (was -41.5 dB), output pole 36.4 MHz.

NMOS legs at the minimum length add flicker noise to the ring, which the model's random-jitter estimate takes from the same extracted netlist.

The loop bench on the extracted, resized ring reads Kn at the lock point of 2.13 /V at ss and 2.77 /V at ff (band 7 and band 1; the schematic had 1.99 and 2.48), and the model bench puts the bandwidth at 2.76 to 2.89 MHz at tt and 2.94 to 3.28 MHz at ss with 1.02 and 0.94 dB of peaking.
These stay inside 1.2 to 3.6 MHz and 2 dB, so the pump current, R, C1 and C2 were kept rather than reset from the new gain.
The ripple jitter at ss rose from 38.3 to 53.3 ps (limit 60) with the lower rejection of the heavier ring.
