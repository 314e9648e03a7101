# Ring stalled with half-width latches

With the latches at half their share of the drive (to speed up band 0 on the extracted ring), the psr bench at tt found the ring stopped in band 0 at vctrl = 1.0 V, where it should run near 420 MHz.
From the operating point with kick high, the ring made one turn after the kick fell and then settled with p0 at 0.40 V and p4 at 0.69 V, every other phase near a rail: each stage of the pair x1, y1 was held at mid-rail by the opposite latch.
The same deck with latches of full width (2.6 um NMOS, 5.2 um PMOS) ran at once.
The start-up bench had passed the half-width ring, because its cases start from every node at 0 and from the latched pattern, not from this state.
Fix: the latches keep their share of the drive and are 1.3 times their first width with the rest of the ring; the speed for start-up at ss came from a wider replica instead (note ring-resize).
