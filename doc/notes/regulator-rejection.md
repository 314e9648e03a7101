# Rejection between 20 and 100 MHz

Above a few MHz the replica loop has little gain left, so vs sees whatever the pass devices pass on from vdd.
The first cascode (Xp1 and Xp2 at 540 um, 0.1 V set across Xp1, 1.25 pF on the cascode gate) gave -30.5 dB at 71 MHz at tt and -29.0 dB at ss with the ring draft.
Xp1 sat in triode and the cascode gate followed vdd only to within 5%, so the cascode node moved by 11% of the ripple and Xp1 turned that into current.
We put 5 pF from the cascode gate to vdd, set the drop across Xp1 with a 7 kohm resistor, doubled Xp1 to 1080 um and widened Xp2 to 810 um.
We also put about 600 ohm in series with the 4 pF compensation capacitor, which lifts the loop gain between 20 and 100 MHz and keeps at least 44 degrees of phase margin down to vctrl = 0.65 V.
With circuits/ring_core.spice the worst rejection is now -44.6 dB at tt, -37.6 dB at ss and -44.3 dB at ff.
The ss point at 480 MHz is still the limit, because band 0 reaches 480 MHz only at vs = 1.22 V, which leaves 0.49 V for both pass devices.
