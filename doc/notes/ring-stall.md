# Ring at the bottom of the control range

The pump holds its current to within 10% down to vctrl = 0.28 V at tt (0.31 V at ss, 0.28 V at ff), and there the regulator gives vs = 0.16 V to 0.30 V.
The ring stalls in every band at that level, so the bands bench reads low_mhz = 0 at every corner.
With vs from an ideal source the ring runs at 85 to 90 MHz at vs = 0.65 V, below 60 MHz at 0.55 V and not at all at 0.45 V, in bands 0 and 7 at tt, ss and ff.
A stalled ring must not come back in the latched state, because kick is only asserted during power-up.
We ramped vs from 0.99 V down to 0.2 V and 0.1 V (in 20 ns and 5 ns), held it there for 30 ns and ramped it back, in bands 0 and 7 at tt, ss and ff.
The ring restarted at its normal frequency in all twelve cases.
