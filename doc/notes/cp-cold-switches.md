# Pump switches at ss and -40 C

At ss, -40 C and 1.71 V the dn current took 346 ps to settle within 10% of its final value, against a minimum dn pulse of 399 ps, and after each pulse sp sat at 1.05 V instead of following vctrl at 0.94 V.
Both faults came from transmission gates passing a mid-rail level: the pfet_01v8 threshold is about 1.1 V there, so the PMOS half was off, and the standard NMOS had only about 0.8 V of gate drive.
The gate of the icp0 dn leg therefore recovered slowly from the kick it takes through its gate-source capacitance when sn falls, and the bootstrap switches could not pull sp and sn back to vbuf.
We changed the bootstrap switches to nfet_01v8_lvt and pfet_01v8_lvt, and the NMOS of the dn trim gates to nfet_01v8_lvt.
At the same crossing the dn current now settles in 179 ps against a 400 ps minimum pulse, and sp and sn return to within 3 mV of vctrl 1 ns after the pulse.
