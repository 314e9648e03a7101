# Static phase offset of the pump

The settling run of the loop at tt ended with fb leading ref by 67 ps, although the leakage on vctrl is in the pA range there.
To find the cause we ran bias, PFD, pump, filter and the regulator input with 15 fF of wire on vctrl, fed ref and fb as 40 MHz clocks with 100 ps edges through 200 ohm (fb also loaded by 20 fF), and took the fb delay at which the charge into the filter over the third reference cycle is zero.
Before the fix fb had to lead by 52 ps at tt and by 89 ps at ss, which is about 1.1 fC and 2.1 fC more up charge than dn charge at zero phase error.

The charge came from the switching of the pump, not from the up and dn current mismatch (at most 3.7%, worth about 9 ps):
- The dn switch gate came from the inverter and pass gate of the PFD, which also drove the 4 um dn switch, so dn rose about 35 ps after upb fell and the dn current started about 40 ps late.
- When upb rose, sp had to be pulled from near vdd to vbuf by a 2/0.35 um lvt PMOS on the slow up edge and by an lvt NMOS with only vdd - vbuf of gate drive. sp took 61 ps at tt and 83 ps at ss to fall below 1.4 V, and the up current ran on meanwhile.

We made these changes:
- A standard PMOS of 4/0.15 um (Xupbf) is placed beside the lvt bootstrap PMOS. Near vdd it pulls sp down hard for a small gate load on up, and the lvt device still holds sp at vbuf near the bottom of the range. sp now falls below 1.4 V 36 ps after upb rises at tt and 47 ps after at ss.
- In the PFD, the pass paths and first stages are twice as wide, the upb inverter is 2/5.2 um, the dnb pull-up is narrowed to 1.8 um and the dn pass pull-up widened to 2.9 um. upb and dn now switch within 10 ps of each other at tt, ss and ff, and up falls within 5 ps of upb rising. dnb still rises 8 to 26 ps before dn falls, which ends the dn current a little early and balances the longer turn-off of the up side.

| corner | fb minus ref before | after |
|---|---|---|
| tt | -51.6 ps | +1.3 ps |
| ss | -88.9 ps | -14.4 ps |
| ff | -26.0 ps | +11.8 ps |
| ss, -40 C, 1.71 V | -83.3 ps | -10.6 ps |
| ff, 125 C, 1.71 V | -59.8 ps | -2.1 ps |

The control range, the pump currents and trim ratios, and the hold bench did not change.
The pump still turns on within 10% in at most 147 ps against a minimum pulse of at least 240 ps at these corners.
The settling run at tt, with its preset refitted to the current regulator, now ends at -14 ps where it ended at -67 ps.
The widths of the PFD output drivers are matched to the pump's gate loads, so the offset must be measured again after any change to the pump switches.
