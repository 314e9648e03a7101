# Reference spur from the pump bench

The pump bench holds the detector, pump and filter in lock at the vctrl that gives 640 MHz, with the ring's gain Kv measured in the same run from ring points 20 mV either side. ref and fb are 40 MHz with 100 ps edges through 200 ohm. fb sits at the lag at which vctrl does not drift, found from two runs 3 ps either side of the detector's static offset. The ripple of vctrl over four whole reference periods, less a straight line through their means, gives each harmonic, and each sideband of the carrier is 20 log10(Kv A_k |H(k fref)| / (2 k fref)), with H the regulator's vctrl-to-vs transfer from an .ac with the rejection bench's ring stand-in.

- The ripple is a short event each reference period: vctrl dips 150 to 250 uV for 0.2 to 0.4 ns while up and dn overlap, then sits 11 to 36 uV high for about 5 ns. Its harmonics fall slowly (5.8, 5.5 and 5.3 uV at 40, 80 and 120 MHz at tt on the first ring), so the first harmonic sets the spur after the 1/k of FM and the regulator's low-pass. Where the step after the overlap comes from was not run down.
- The lag at which vctrl does not drift lies 0.7 to 2.6 ps from the static offset that the detector's near-lock run gives (tt, ss, ff). The model's fb delay is set from the near-lock run, which holds vctrl with a source and has neither the regulator nor the fb wire. The difference was not run down.
- The bench carries only the pump's events. Coupling from the ring and the divider into vctrl and supply ripple are not in it.
