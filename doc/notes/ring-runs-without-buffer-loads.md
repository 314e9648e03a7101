# Ring runs without the buffers' loads

## Symptom

The whole CI run on the resized regulator (2026-12-21) took 65 min 5 s on 8 cores against 60.
Of its 20,200 CPU-seconds of spec benches, the ring transients of the bands bench (3351 s over three corners), the rejection bench and its 30 samples (4058 s) and the model bench's ring tables (about 1200 s) were a third.

## Cause

These runs carried the whole output side of the ring: eight phase buffers, and behind each a sampler clock load, a 15 fF wire and a prescaler or its dummy.
Those loads draw from vdd and sit behind two inverters of each buffer, and these benches read only the ring's frequency, vs and the ring's current.
At ff and -40 °C the buffers' sharp edges hold the step short (note ci-time), and the loads' devices made every step dearer.

## Fix

spice.buffered_phases() gives the eight buffers with their 15 fF output wire and nothing behind them; the ring points of benchlib/tuning.py (bands bench, model bench's ring tables, loop bench's fitted ring) and of the rejection bench use it.
The start-up and divider benches read out0 or drive the divider, the buffer runs of the model bench time the buffers' outputs, and the ring_core configuration's row names its loads, so they keep spice.loaded_outputs().

## Check

Each pair is one ring point of the CI run's bands bench (its deck as written, and a copy without the samplers, prescaler and dummies), frequency over the last three cycles of p0 - p4, vs and ring current over the second half of the run:

| point | frequency with / without | vs with / without | ring current with / without | CPU with / without |
|---|---|---|---|---|
| tt, band 0, 1.035 V | 399.246 / 399.327 MHz | 0.97977 / 0.97978 V | 1.04217 / 1.04158 mA | 9.2 / 4.3 s |
| ss, band 0, 0.936 V | 309.013 / 309.051 MHz | 0.97522 / 0.97523 V | 0.87195 / 0.87245 mA | 11.7 / 6.7 s |
| ff, band 0, 1.035 V | 555.634 / 555.739 MHz | 1.00229 / 1.00230 V | 1.44360 / 1.44498 mA | 9.9 / 4.5 s |
| ff, band 7, 1.035 V | 985.034 / 985.396 MHz | 1.01539 / 1.01539 V | 2.49827 / 2.49256 mA | 8.7 / 5.5 s |

The loads move the frequency by 0.01 to 0.04 % and the current by at most 0.23 %, against the 0.1 % that the ring points allow for vs still settling (benchlib/tuning.py) and the 1 % of the rejection bench's search for its operating point.
