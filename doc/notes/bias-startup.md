# Bias start-up at ss and -40 C

At ss, -40 C and 1.71 V the first bias cell did not start: 2 us after pd fell the ib_cp sink carried 0.11 uA instead of 7 uA, and the start-up node stayed high.
The start-up transistor connected pgate to ngate, so while it was on the PMOS diode and the NMOS diode sat in series across the supply.
At that crossing the two thresholds add up to about the supply, and the shorted pair settled at about 0.8 V with both devices barely on.
The sense transistor could not pull the start-up node down with so little current, so the cell held itself in that state.
We now let the start-up transistor pull pgate to vss, which turns the PMOS mirror fully on and drives ngate up through Xp1.
The cell now starts from pd release and from every node at 0 at tt, ss, ff, ss at -40 C and ff at 125 C with 1.71 V, within 70 ns, and it also starts during a 2 us supply ramp.
