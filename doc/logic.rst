Control logic
=============

The control logic is not built yet. This page holds the rules it must follow, so that the
RTL, its self-checking bench and the model start from them. Every item below is on the
pending list until the logic exists.

The logic runs on the 40 MHz reference. fb edges are counted in a Gray-coded counter and
cross into the reference domain through a two-flop synchronizer.

States
------

=========  =====================================================  ==========================================
state      outputs and action                                     exit
=========  =====================================================  ==========================================
OFF        pd = 1, hold = 1, kick = 1                             enable
POWER      bias and regulator start, hold = 1, kick = 1,          count done
           60 cycles
PRECHARGE  hold = 1, kick = 1, 60 cycles                          count done, to SEARCH
SEARCH     hold = 1, binary search over band: each step waits     three steps done, or target out of range
           8 cycles, then counts fb edges over 32 cycles against  (CAL_FAIL)
           32
ACQUIRE    hold released                                          lock; after 256 cycles a second search,
                                                                  then CAL_FAIL
LOCKED     lock and slip detection run                            loss of lock: PRECHARGE, lol set
CAL_FAIL   status set, nearest band, hold = 1, detection runs     restart, or a DIV write
=========  =====================================================  ==========================================

Lock is declared when the fb count over a 32-cycle window is within ±1 of 32 in four
consecutive windows and a free-running count of reference edges minus fb edges has stayed
within ±1 over those windows. Loss of lock is a slip count of ±2, or a window count off by 3
or more.

Rules
-----

* Every search after the first enters through PRECHARGE. A loss of lock can leave vctrl at
  either rail, and hold needs about 1 µs at 100 µA to bring C1 back to vmid, so a search that
  counts 8 cycles after entry picks a band far from the right one (a reference pause of 10 µs
  at N = 12 ends in band 4 instead of band 0, and the loop gain rises by about 40%).
* Every accepted DIV write that changes N goes to PRECHARGE and SEARCH from any active state,
  as it does from CAL_FAIL. Stepping N from 12 to 16 one step at a time would otherwise keep the
  band searched for 480 MHz, lock 0.3 V above vmid, and drop the bandwidth below 1.2 MHz at the
  slow corner, without any slip large enough to raise lol.
* ICP resets to code 1 (nominal, 20 µA). The transistor benches run at code 1, and the model
  and the loop bench will take the trim code from the RTL's reset value once it exists.

Registers
---------

=======  ========  ========================================================  =====
address  name      fields                                                    reset
=======  ========  ========================================================  =====
0        CTRL      enable, restart, band_override, hold_force                0
1        DIV       m4, a[1:0]; N outside 12 to 16 is refused, div_error set  N = 16
2        BAND      override value; reads the band in use                     0
3        ICP       icp[1:0]: 0.75, 1, 1.25, 1.5 times 20 µA                  1
4        STATUS    locked, cal_fail, lol (sticky, cleared on write),         0
                   div_error, state
=======  ========  ========================================================  =====

The bus is synchronous to the reference: addr[2:0], wdata[7:0], we, rdata[7:0].

Bench cases to add with the RTL
-------------------------------

* A search entered from LOCKED with vctrl at 0 V and at vdd (a 10 µs reference pause at
  N = 12 is one way to get there): the band chosen must equal the cold-start band.
* N stepped 12, 13, 14, 15, 16 while locked: each write must search again, and the band
  chosen at 16 must equal the cold-start band for 16.
* Reset: ICP reads 1.
* The cases of the plan: a ring capped 1.5% and 5% low, drift after lock, an unreachable
  override band, hold_force during ACQUIRE, and an unreachable N followed by a reachable one.
