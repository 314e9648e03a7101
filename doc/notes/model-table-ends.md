# Model ring tables beyond their grid

The model bench runs every band at only a few levels around vmid (vmid - 0.03 V and
vmid + 0.12 V, with one more level where a lock point falls outside). The model used to hold
a band's frequency flat beyond the ends of that grid. Below the grid that kept a ring running
at vctrl where the real ring stalls, and above it capped the ring at the frequency of the top
level, so a band looked unable to reach targets that the bands bench shows it reaches (band 0
at tt runs from about 320 MHz to over 700 MHz across its usable span).

The end segments now go on as straight lines: down to 0 Hz below the grid and up to the top of
the control range above it, where the ring is held because nothing above was measured. With
that, two logic bench cases (an unreachable override band and an unreachable N) became
reachable, because they had relied on the flat top. Their unreachability is now set by
scaling the ring so that no band reaches the target below the top of the control range, and
the bench's own copy of the ring lookup follows the model's. Unit tests cover the ends in the
model and in the bench.
