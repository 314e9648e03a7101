# Ring stopped with vctrl at vdd at a crossing

## Symptom

In `make crossings` on the extracted ring and the resized regulator (2026-12-21), the divider bench at ss_low_passives (ss devices, 1.71 V, 125 °C, low resistors and capacitors) failed with "fewer than 5 cycles in half of the window".
Its ring run (regulator and ring in band 7, vctrl at vdd, kick released at 1 ns) shows p0 rising to 1.44 V by 2 ns and sitting at 1.49 V to the end of the run at 66 ns, and out0 at 0 V: the ring did not run.
At the same crossing the start-up bench (vctrl held at vmid) reads 313.8 MHz, and the bands bench runs band 7 up to the pump's top of 1.36 V.
At the sign-off corner ss (high passives) the divider bench's ring run in band 7 at vctrl = vdd runs.

## Cause

Not run down. vs was not saved in that run, so whether the ring stopped at the highest vs that the regulator gives (p0's 1.49 V is about where vs can go) or latched in one of its states is not known.

## Why it matters

The pump's range ends near 1.36 V there, so vctrl reaches vdd only if something pulls it past the pump's reach.
If the ring stops with vctrl at the rail, fb stops, the detector answers with up, and the loop would hold the ring stopped; no bench has run that case.

## Status

On signoff/pending (crossing_ss_low_passives). Next: save vs and the ring's nodes in that run, find the highest vctrl at which band 7 still starts at that crossing, and check what the logic does with a ring that gives no fb edges.
