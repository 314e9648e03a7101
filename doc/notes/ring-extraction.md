# Extracted ring slower than its schematic

The first drawn ring core (sizes as in the schematic, layout/ring_core.py, Magic extraction) put 83 fF of wire on every phase node, against the schematic's 15 fF estimate.
The ring bench (band 7, vs held at 0.55 vdd + 0.2 V) read 564 MHz at ss on it, against 792 MHz on the schematic, so the extracted ring ran at 0.71 of the schematic.
Two thirds of the wire was the 154 um phase bus, whose tracks sat 0.3 um from their vss shields, and 6 fF on each node was coupling to the stage's own input and output where the gate straps ran under the drain columns.

Fixes in the layout, each with the ring bench at ss on the extraction:
- Shields 0.8 um from the tracks and 0.15 um gaps between devices (the implants and threshold layer drawn once per half): 64 fF, 604 MHz.
- Gate straps of the legs and latches moved to the far side of the diffusion, so that only the source columns cross them: 62 fF, 616 MHz. Wider spacing on the bus gained less than 2 fF more.

With that layout the extracted ring ran at 0.78 of its schematic at every corner (ring bench: 855, 616 and 1181 MHz at tt, ss and ff against 1100, 792 and 1506 MHz), and the start-up bench read 301.4 MHz at tt against 394.4 MHz.
A schematic study with wire estimates put the slow corner's band 0 at vmid at about 240 MHz on such a ring, far under the 300 MHz of ring_startup, while band 7 still reached 640 MHz.
The ring was therefore resized (note ring-resize) before the rest of the core was judged on it.

Magic writes every gate finger as its own device, so the extracted ring held 556 transistors against the schematic's 164, and the start-up bench took 1097 s of CPU at tt against 558 s.
scripts/merge_fingers.py joins the fingers of each transistor (same gate, bulk, model, length and pair of diffusion nets) back into one device with nf, keeping every capacitor.
The ring bench read 855.42 MHz on the joined netlist against 855.32 MHz on Magic's, in 11.9 s of CPU against 22.7 s, and both configurations simulate the joined netlist (extracted key, made by `make layout`).
