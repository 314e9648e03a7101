# Systematic offset of the hold buffer

After the switch fix the hold bench settled fully, but vctrl ended 3.7 mV above vmid at tt and 4.9 mV above at ff.
The mirror diode of the single-stage buffer sat about 0.1 V above vmid, and the gain of the short lvt devices (L = 0.5 um) turned that difference into millivolts of offset.
Narrowing the load to 10 um set the diode near vmid at the three corners (errors of -0.4, -1.1 and 1.3 mV), but at ss, -40 C and 1.71 V the load needs about 0.97 V of gate drive and the error grew to 7.3 mV.
We doubled the length of the pair and the load (pair 40/1 um, load 20/1 um), which raised the gain, and the error at that crossing is now 5.4 mV with the others under 3 mV.
