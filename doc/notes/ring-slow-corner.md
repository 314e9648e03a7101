# Ring too slow at the slow corner

With the ring's NMOS at L = 0.3 um (main stacks, legs and latches), the startup bench at ss (1.71 V, 125 C) read 301.6 MHz in band 0, 0.5 % above the 300 MHz of ring_startup, and the bands bench put band 7 at 531 MHz at vmid, so 640 MHz at ss needed vctrl well above vmid.
The slow corner lowers the low-threshold NMOS's drive more than the PMOS's, and the NMOS length had been set at twice the minimum for flicker noise.
Fix: the NMOS of the main stacks and the legs went to L = 0.25 um, and the latch NMOS to 2 um by 0.25 um (PMOS 4 um) to keep the latch at about the same share of the band 0 drive.
In the CI run of 2026-12-20 (schematic) the startup bench reads 323.1 MHz at ss, and the bands bench puts band 7 at 567 MHz at vmid at ss; the loop at ss locks in band 7 with vctrl 57 mV above vmid.
The shorter NMOS raises Kn a little (2.44 to 2.54 /V before, 2.48 to 2.57 /V after, at tt) and will add some flicker noise, which the model's noise budget has to take.
