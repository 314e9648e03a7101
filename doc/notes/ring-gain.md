# Ring gain at vmid

In the CI run of 2026-12-20 (schematic) the bands bench reads a normalised gain Kn of 2.48 to 2.57 /V at tt, 2.24 to 2.39 /V at ss and 2.45 to 2.49 /V at ff, against the 1.1 to 1.8 /V that the loop gain budget assumes at vmid.
The frequency follows f = k (vs - V0) with V0 near 0.59 V at tt, so Kn is close to 1/(vs - V0), and vs sits within 40 mV of vmid (0.94 V to 1.04 V over the corners).
V0 is set by the kit's low-threshold devices, not by the ring: at Vgs = Vds = 1 V, d(ln Id)/dV - 1/V is 2.9 /V for nfet_01v8_lvt at L = 0.3 um (the ring's NMOS length before the change in the note on the slow corner) and 2.0 /V for pfet_01v8_lvt at L = 0.35 um.
In scratch runs with vs from an ideal source we tried latch size, leg switch width, NMOS length (0.15 um gave 2.89 /V, 1 um gave 2.25 /V), extra MOS loads on the ring nodes and source resistors in every leg (4 kohm per unit gave 1.98 /V at 320 MHz).
None brought Kn under 1.8 /V near vs = 1 V without giving up most of the frequency, and an earlier sizing of the ring read 1.63 /V at vs = 1.2 V.
The ring is left as it is. Either the lock point moves to about 1.2 V (vmid near 0.67 vdd), or the loop gain is set from the measured Kn, with Icp x R at about 0.6 of its nominal value.
The spread over bands and corners is small (2.24 to 2.57 /V, a ratio of 1.15), so the loop gain window holds once it is scaled.
