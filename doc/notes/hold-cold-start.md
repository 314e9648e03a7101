# Hold bench at ss and -40 C

At ss, -40 C and 1.71 V the hold bench reads error_mv = 935, because vctrl never leaves 0 V.
The bias cell does not start there: after 2 us its ib_cp sink carries 0.13 uA, with pgate and ngate both near 0.58 V and the start-up node held high, so the pump and the hold buffer get no reference current.
The DC sweep of the control range at the same crossing toggles between the started and the unstarted bias from one sweep point to the next.
With a stand-in 10 uA sink and a resistor divider in place of the bias cell, the same bench reads 5.4 mV and the control range is 0.29 V to 1.48 V.
The bias cell was mended (see the note on bias start-up at ss and -40 C), and the same bench with the real bias now reads 9.6 mV on vctrl at that crossing with the 160 pF C1.
