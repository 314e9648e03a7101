# Replica scale

A self-biased copy of a ring stage has its gates at half the supply, so its current rises with vs much faster than the ring's does.
Against the ring draft, that would have made vs move about 1.8 times as far as vctrl, so each replica leg is instead a fully-on PMOS and NMOS in series between switches like the ring's.
With a 5:1 pass ratio the psr bench at ss then put vs 121 mV below vctrl at 480 MHz, and the replica branch was squeezed against vdd while the main branch was not.
The two branches no longer matched, and the rejection at 100 kHz was only -20.7 dB.
We compared the ring's current with the replica's over vs, band and corner: the ratio moved by 4% at most over vs, and lay between 5.9 (ss) and 7.0 (tt).
The base leg went from 9 to 10 units to match the ratio of band 7 to band 0, and the pass devices are now 6.75 to 1.
With circuits/ring_core.spice the offset of vs from vctrl at the two operating points is now -16 to -6 mV at tt, 14 to 35 mV at ss and -28 to -26 mV at ff.
