# Output pole read low with a tracking cascode bias

One version derived the cascode gate from a one-50th copy of Xp1 feeding a diode, so that the drop across Xp1 would follow the ring current.
The output-pole figure then came out at 14 to 18 MHz, where the bypass capacitor and the load alone put it above 30 MHz.
The copy of Xp1 is driven by the same gate, so the cascode gate also moved with it and added a slow path (a pole-zero pair near 10 MHz) to the transfer from the pass gate to vs.
The -3 dB point of that transfer fell on the doublet instead of on the output pole.
We went back to a fixed cascode gate taken from the bias sink through a diode and a resistor, with 5 pF to vdd, and the figure returned to the output pole.
