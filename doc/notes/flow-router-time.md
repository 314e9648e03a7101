# Logic flow: the detailed router's time

## Symptom

The first runs of the logic through the stock flow (flow/config.mk, sky130hd, slow and fast corners) took up to 651 s of CPU, against the flow's allowance of 300 s. The detailed router spent up to five minutes in its stubborn-tile iterations on a single met1 spacing violation between abutted cells, and its pin-access step took 50 to 95 s a call.

## Cause

- Cells placed side by side at a core utilization near the default left met1 spacing faults at their common edge that the router could only clear by rip-up after rip-up.
- Mapping with -noabc gave 76 cell kinds against 45 with area mapping, and the router's pin-access time grows with the number of kinds.

## Fix

- Cell padding (two sites in global and one in detailed placement) at 30 % core utilization, which the 25 ns clock leaves room for.
- ABC_AREA = 1: 4033 um2 of mapped cells in 45 kinds, against 4511 um2 in 76 kinds with -noabc.
- The detailed router reuses the pin access points of global routing (-no_pin_access). Its violation counts were the same at every iteration with and without this on the same design.

The flow then took 141 s of CPU alone with NUM_CORES = 1 and 157 to 170 s beside other simulations, with no violation left after detailed routing.
