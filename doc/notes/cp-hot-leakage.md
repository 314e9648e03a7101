# Pump leakage at hot

A DC operating point of bias, PFD and pump, with vctrl and c1 forced to 1.0 V, hold low and ref and fb held low, drew 363 nA from vctrl at ss (1.71 V, 125 C) against 2 pA at tt.
We first suspected the lvt hold switches (Xhsv, Xhsc), whose buffer output hout floats out of hold.

The current does not come from the hold switches. At ss the operating point lands on the metastable point of the PFD latches, with up_n and dn_n at 0.85 V, so up and dn both sit at 1.34 V and both pump branches conduct.
With the pump gates forced to those levels, the up branch carries 21.59 uA, the dn branch 21.95 uA and Xhsv 0.05 nA, so the 363 nA is the difference of the up and dn currents.
The PFD never rests there in operation, so we measure leakage with the PFD outputs held at their idle levels through 1 kohm, and check it with a 400 ns transient of the whole PFD after one pair of simultaneous edges.
Out of hold the hold buffer's output hout floats near or above vctrl, so the NMOS hold switches see a negative gate-source voltage and stay deeply off.

| corner | vctrl at 1.0 V | c1 at 1.0 V | vctrl at 1.3 V |
|---|---|---|---|
| tt | 0.002 nA | 0.001 nA | 0.23 nA |
| ss | 0.02 nA | 0.17 nA | 14 nA |
| ff | 0.002 nA | 0.001 nA | 0.006 nA |
| ss, -40 C, 1.71 V | 0.003 nA | 0.001 nA | 0.5 nA |

The table and the transient (0.06 nA at ss for vctrl at 1.0 V) are DC operating points of 2026-12-20, on the pump before its present reference and before the lvt PMOS hold switches.

Near the top of the control range ss leaks 14 nA, and this case is open.
There vbuf sits 3 to 6 mV below vctrl, and the up source units, with only about 0.7 V from vctrl to their gate, pass that difference from vctrl through sp into vbuf.

## PMOS hold switches at ff and 125 C

The lvt PMOS hold switches (Xhsvp, Xhscp) sit beside the NMOS ones with their gates at vdd out of hold, while hout floats near 1.5 V.
At ff and 125 C they pass hout's leakage into vctrl and C1 at every vctrl, at 1.71 V and at 1.89 V, which sets a static phase offset of leak × 25 ns / Icp.
A DC operating point of bias, pump and filter on the committed netlists, with up, upb, dn and dnb at their idle levels, hold low, ICP code 1 and vctrl forced from 0.85 to 1.3 V, reads:

| corner | into vctrl |
|---|---|
| ff, 1.71 V, 125 C, low passives | 93.3 to 93.9 nA at every vctrl |
| ff, 1.89 V, 125 C | 93.9 nA at 0.96 V |
| ss | 0.3 nA |
| tt | 1 pA |
| ff, 1.71 V, 125 C, without Xhsvp and Xhscp | 0.3 nA |

At Icp of about 18 uA that is about 130 ps of static offset, the likely cause of the lock error at ff_hot_low (lock_all_corners on the pending list).
No fix has been made, and the case is on the pending list as pump_leak_top_hot.
