# Filter resized to the measured ring gain

The bands bench (schematic, runs made before the ring's NMOS went to L = 0.25 um) measured Kn at vmid of 2.44 to 2.52 /V at tt, 2.17 to 2.24 /V at ss and 2.41 to 2.45 /V at ff, against the 1.1 to 1.8 /V that the plan assumed; the CI run of 2026-12-20 reads 2.24 to 2.57 /V.
With the planned R of 7.5 kohm and 20 uA the loop gain Icp R Kn is about 0.37, and the linear loop (reference sampling delay and a 25 MHz regulator pole included) gives a bandwidth of 3.2 to 5.1 MHz with 2.5 dB of peaking over that Kn and a +23 %/-14 % spread of Icp R.
We kept the ring and set the filter from its gain: R = 4.7 kohm, C1 = 160 pF, C2 = 5.3 pF, which keeps the zero and the high-frequency pole where they were relative to the crossover.
The same linear loop (a hand calculation, not a bench) then gives 1.8 to 3.3 MHz with at most 1.4 dB of peaking for Kn of 2.17 to 2.52 /V; the model bench gives the figures that count: in the CI run of 2026-12-21 it read bandwidth 1.92 to 3.08 MHz and peaking 0.90 to 1.52 dB over N = 12 to 16 at tt, ss and ff.
C1 grows by 60 %, and the hold buffer was made 1.5 times stronger to keep the hold settling row (see the note on the hold buffer after the larger C1).
The ring's Kn itself stays outside the plan's window and is listed on the pending list against the model rows that it feeds.
