# Pump up/dn mismatch from the dummy switches

In the first DC sweep of the pump at tt, the dn current at vmid was 3.5% above the up current (20.74 uA against 20.01 uA), and the mismatch hardly moved when we doubled the channel length of the mirrors.
The cause was the dummy switch in series with each reference diode, which we had drawn at half the width of the output switch to copy its drop at half the current.
The narrow device dropped 19.5 mV against 17.0 mV in the output branch, and the sink at 5 uA per unit turns 2.5 mV of gate drive into about 4% of current.
We now place one finger of the output switch (and of the hold enable) in series with each diode and use two fingers in the output branch, so the drops match exactly at code 1.
The mismatch at vmid is now -2.3% at tt, -1.1% at ss and -3.6% at ff, and what is left comes from channel-length modulation between the diodes and the outputs.
