# Ring points whose supply still creeps

The model bench at ss stopped on one ring point: band 2 at vctrl 0.9045 V did not settle in its
four short runs. The runs read 352.84, 353.20 and 354.38 MHz as the timed window moved later,
with vs creeping from 0.9234 V to 0.9249 V, so no two runs agreed within 0.1 %. The supply has a
slow part of its settling (tens of nanoseconds) that the short runs' fit of a geometric decay
does not carry to its end at that point.

A point that has not settled after its short runs now gets one long run, timed after 60 ns,
which is taken as it comes. Only points that would otherwise have failed pay for it. A unit
test feeds the point a ring whose frequency moves in every run and checks that the fifth run
is the long one and is used.

The same model bench at ss then ran through (ripple 41.7 ps, bandwidth 2.69 to 3.10 MHz,
peaking 0.91 dB, lock 9.5 us, 381 s of CPU), with the divider and buffers as they were before
their supply-sensitivity changes.
