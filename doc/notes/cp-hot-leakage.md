# Pump leakage at hot

A DC operating point of bias, PFD and pump, with vctrl and c1 forced to 1.0 V, hold low and ref and fb held low, drew 363 nA from vctrl at ss (1.71 V, 125 C) against 2 pA at tt.
We first suspected the lvt hold switches (Xhsv, Xhsc), whose buffer output hout floats out of hold.

The current does not come from the hold switches. At ss the operating point lands on the metastable point of the PFD latches, with up_n and dn_n at 0.85 V, so up and dn both sit at 1.34 V and both pump branches conduct.
With the pump gates forced to those levels, the up branch carries 21.59 uA, the dn branch 21.95 uA and Xhsv 0.05 nA, so the 363 nA is the difference of the up and dn currents.
The PFD never rests there in operation, so we measure leakage with the PFD outputs held at their idle levels through 1 kohm, and check it with a 400 ns transient of the whole PFD after one pair of simultaneous edges.
hout floats at 0.95 V (ss, -40 C) to 1.71 V (ff, 125 C, 1.71 V), near or above vctrl, so the hold switches see a gate-source voltage of -0.95 V or less and stay deeply off.
We made no change to the hold path.

| corner | vctrl at 1.0 V | c1 at 1.0 V | vctrl at 1.3 V |
|---|---|---|---|
| tt | 0.002 nA | 0.001 nA | 0.23 nA |
| ss | 0.02 nA | 0.17 nA | 14 nA |
| ff | 0.002 nA | 0.001 nA | 0.006 nA |
| ff, 125 C, 1.71 V | -0.003 nA | 0.17 nA | 17 nA |
| ss, -40 C, 1.71 V | 0.003 nA | 0.001 nA | 0.5 nA |

The transient gives 0.06 nA at ss and -0.02 nA at ff, 125 C, 1.71 V for vctrl at 1.0 V.

Near the top of the control range the hot corners leak 14 to 17 nA, and this case is open.
There vbuf sits 3 to 6 mV below vctrl, and the up source units, with only about 0.7 V from vctrl to their gate, pass that difference from vctrl through sp into vbuf.
A loop locked there at 125 C would carry about 15 ps of extra static phase offset.
