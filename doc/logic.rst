Control logic
=============

The control logic (rtl/) brings the analog core up, picks the ring band by a binary search
with vctrl held at vmid, releases the loop and then watches its lock. It runs on the 40 MHz
reference (clk), and every output that reaches the analog core (pd, hold, kick, band, m4, a,
icp) and every status flag comes straight from a flop. rst_n resets every flop
asynchronously, and its release reaches the reference domain through a two-flop
synchronizer. The whole block holds 77 flops.

Counting fb edges
-----------------

fb is the divider output and a clock of its own. Its edges are counted in a 4-bit Gray
counter clocked by fb. The count crosses into the reference domain through two flops, is
decoded there, and the difference from the previous cycle gives the number of fb edges in
each reference cycle. Four bits keep that number right up to 15 edges a cycle. The fastest
ring measured so far (band 7 with vctrl at vdd at ff, 1804 MHz from the bands bench on the
schematic in the CI run of 2026-12-20) gives under 4 edges a cycle at N = 12, and the bench checks the count at 0.5, 1, 2.5 and 3.7 times the reference.

In lock the fb edges land on the reference edges, so every sample may read the count just
before or just after an edge. Gray coding limits the error of one sample to one edge, and
the error never builds up, because each sample reads the whole count afresh. The lock rule
below allows for this.

The fb counter is reset by the raw rst_n, because fb may be stopped when reset is released.
Only bit 0 can change on the first fb edge after reset, so a release close to an fb edge
still leaves a valid Gray code.

States
------

Outputs change on the same reference edge as the state.

=========  ====  ==  ====  ====  ====================================  ==========================================
state      code  pd  hold  kick  lasts                                 next
=========  ====  ==  ====  ====  ====================================  ==========================================
OFF        0     1   1     1     until enable is set                   POWER
POWER      1     0   1     1     60 cycles                             SEARCH
PRECHARGE  2     0   1     1     60 cycles                             SEARCH
SEARCH     3     0   1     0     120 cycles, 1 with band_override      ACQUIRE
ACQUIRE    4     0   0     0     until lock, at most 512 cycles        LOCKED, or PRECHARGE or CAL_FAIL
LOCKED     5     0   0     0     until loss of lock                    PRECHARGE (lol set) or CAL_FAIL
CAL_FAIL   6     0   1     0     until restart or an accepted DIV      PRECHARGE
                                 write
=========  ====  ==  ====  ====  ====================================  ==========================================

hold_force sets hold in every state. Clearing enable returns to OFF from any state at the
next edge.

POWER lets the bias and the regulator start while the hold buffer brings vctrl and C1 to
vmid, so the first search follows it directly. Every later search enters through
PRECHARGE. A loss of lock can leave vctrl at either rail, and the hold buffer needs about
1 µs at 100 µA to bring C1 back to vmid. A search that started counting 8 cycles after
entry would pick a band far from the right one (a 10 µs reference pause at N = 12 ends in
band 4 instead of band 0, and the loop gain rises by about 40%).

Band search
-----------

The search makes three steps, one for each band bit from the top. In each step the trial
bit is set, the logic waits 8 cycles for the ring and the regulator to settle, and then
counts fb edges over 32 cycles. The bit is kept while the count is below 32, because a
higher band runs faster. A step takes 40 cycles and the search 120 cycles (3 µs).

The result is the highest band whose count at vmid is below 32, or band 0 when every band
is too fast. The search always hands its band to ACQUIRE, even an end band that misses the
target at vmid, because the loop can still reach the target above or below vmid. In the CI
run of 2026-12-20 on the schematic, band 7 ran 567 MHz at vmid at ss (bands bench), and the
loop bench still locked at 640 MHz in band 7, 57 mV above vmid. At ff band 0 ran 564 MHz at
vmid, so N = 12 needs the loop to pull it down to 480 MHz. Only the ACQUIRE timeouts
lead to CAL_FAIL.

With band_override set, SEARCH takes the BAND register's value and lasts one cycle.

Lock detection
--------------

Detection runs while hold is released in ACQUIRE and LOCKED, and all the time in CAL_FAIL.
It restarts from zero whenever hold is asserted. Windows of 32 cycles start when detection
starts. A slip count holds the reference edges minus the fb edges since the current run
began.

* A window is good when its fb count is 31 to 33 and the slip count has stayed within ±1.
* Lock is declared at the end of the fourth good window in a row, in ACQUIRE with hold
  released only.
* A window that is not good ends the run. The next run starts at its end with the slip
  count at zero.
* After lock the slip count runs free. Loss of lock is a slip count of ±2, or a window
  count of 29 or less or 35 or more. The window rule never trips before the slip count,
  because both come from the same edge counts and a window that is off by three has moved
  the slip count by three.
* A lock is confirmed after three more good windows (seven in all).

Sampling on the reference edge moves the slip count by at most one either way in a true
lock, so a locked loop never trips the ±2 limit, while any lasting frequency error does.

Acquisition and retries
-----------------------

ACQUIRE gives up after 512 cycles (12.8 µs). This covers the longest vctrl travel at the
slowest pump slew (0.4 V at 60 mV/µs, about 270 cycles) plus four windows and their
alignment. The first failed acquisition goes through PRECHARGE to a second search, and the
second goes to CAL_FAIL.

A lock that is lost before it is confirmed also counts as a failed acquisition. Four
windows with a slip of ±1 resolve a frequency error of only about 1.6%, so a ring capped
1.5% low can pass them at some phases (1.9 slips in 128 cycles) and lose lock at its next
slip. Without this rule such a ring would move between ACQUIRE and LOCKED for good, with
locked pulsing. Seven windows reject any error above about 0.9%, so a confirmed lock is
real. A confirmed lock that is lost starts again with two attempts.

The attempts are counted afresh on enable, on a restart and on a DIV write that starts a
search.

CAL_FAIL keeps the band of the last search, which is the nearest band below the target at
vmid (or an end band), asserts hold so that vctrl sits at vmid, and clears locked.
Detection keeps running there, but lock is never declared.

Span monitor
------------

The span monitor (circuits/span_monitor.spice) compares vctrl with vmid - dL and vmid + dH
and drives span_low and span_high, full-swing levels on vdd that are low in power-down.
Each level reaches the reference domain through two flops. While the state is LOCKED,
either synchronized level sets span_exit in STATUS, and span_exit stays set until a write
to STATUS. The logic takes no action of its own, because a new search leaves the phases
unusable for several microseconds. The receiver reads span_exit and asks for a search (a
restart) in an idle gap of its own.

The thresholds sit about 42 mV under and 150 mV over vmid at tt (37 to 44 and 131 to 157 mV
over the corners and crossings). Every lock point that the search gives at tt, ss, ff and the
three crossings of the range configuration lies between them, but the usable spans do not
follow vmid exactly, so at some corners vctrl can leave a span by tens of millivolts before a
comparator trips. The design note Span monitor gives the figures. Outside LOCKED the comparators are ignored, so the travel of vctrl through
PRECHARGE and ACQUIRE sets nothing.

Control
-------

* restart goes to PRECHARGE. pd stays low through a restart, so the bias and regulator
  are already running, and PRECHARGE does all that a new search needs (vctrl back to vmid
  from either rail, and the kick). POWER would only add 1.5 µs. A restart in OFF or POWER
  does nothing, since a search follows POWER anyway.
* An accepted DIV write that changes N goes to PRECHARGE and a new search from PRECHARGE,
  SEARCH, ACQUIRE, LOCKED and CAL_FAIL. In CAL_FAIL every accepted DIV write does so, even
  one that leaves N unchanged. A write during POWER only sets the N that the first search
  uses. Stepping N from 12 to 16 one step at a time would otherwise keep the band searched
  for 480 MHz and lock 0.3 V above vmid, which drops the bandwidth below 1.2 MHz at ss
  without any slip large enough to raise lol.
* hold_force asserts hold in every state. The loop is then open, so lock is never
  declared. In LOCKED it returns to ACQUIRE without setting lol, and unless it is cleared
  the block ends in CAL_FAIL after two timeouts.

Registers
---------

The bus is synchronous to clk. A register is written when we is high at a rising clk
edge, and rdata is a combinational read of the register at addr. wdata bits 7 to 4 are
ignored everywhere.

=======  ========  =====================================================  ==============
address  name      fields                                                 reset
=======  ========  =====================================================  ==============
0        CTRL      [0] enable, [1] restart (reads 0), [2] band_override,  0
                   [3] hold_force
1        DIV       [0] m4, [2:1] a, N = 4 (3 + m4) + a                    m4 = 1, a = 0
                                                                          (N = 16)
2        BAND      [2:0] override value on write, band in use on read     0
3        ICP       [1:0] icp, pump current 0.75, 1, 1.25, 1.5 × 20 µA     1
4        STATUS    [0] locked, [1] cal_fail, [2] lol, [3] div_error,      0
                   [6:4] state code, [7] span_exit
5 to 7   none      read 0
=======  ========  =====================================================  ==============

A DIV write giving N outside 12 to 16 (m4 = 1 with a not 0) is refused. It sets div_error
and changes nothing else. ICP resets to code 1 (20 µA), the code at which the transistor
benches run, and the model and the loop bench must take their trim code from this reset
value.

==========  ==================================  ===========================
status bit  set                                 cleared
==========  ==================================  ===========================
locked      in LOCKED                           on leaving LOCKED
cal_fail    in CAL_FAIL                         on leaving CAL_FAIL
lol         on each loss of lock                by any write to STATUS
div_error   on each refused DIV write           by any write to STATUS
span_exit   in LOCKED, each cycle that either   by any write to STATUS
            synchronized comparator is high
==========  ==================================  ===========================

When a flag is set in the same cycle as a write to STATUS, it stays set.

In reset the outputs are pd = 1, hold = 1, kick = 1, band = 0, m4 = 1, a = 0, icp = 1, and
every status bit is 0. span_exit is also an output of the block, beside lol.

Timing
------

============================================================  ======  =======
event                                                         cycles  µs
============================================================  ======  =======
POWER or PRECHARGE                                            60      1.5
band search, 3 × (8 + 32)                                     120     3.0
ACQUIRE timeout                                               512     12.8
earliest lock after hold release, four windows                128     3.2
CAL_FAIL after enable, no lock ever declared                  1384    34.6
the same with band_override                                   1146    28.7
CAL_FAIL after enable at the latest, two unconfirmed locks    1576    39.4
============================================================  ======  =======

Implementation
--------------

=====================  =======================================================  =====
module                 function                                                 flops
=====================  =======================================================  =====
bervane_logic          top, ports and parameters of the block                   0
bervane_reset_sync     release of rst_n in the reference domain                 2
bervane_fb_counter     Gray counter of fb edges, clocked by fb                  4
bervane_fb_sync        synchronizer, decode and edges per cycle                 12
bervane_fb_window      32-cycle window count, saturating at 63                  11
bervane_lock_detector  slip count, good windows, lock, loss and confirmation    7
bervane_sequencer      states, timer, band search, retries, analog controls     23
bervane_level_sync     synchronizer of span_low and span_high                   4
bervane_registers      bus registers and sticky flags                           14
=====================  =======================================================  =====

The flow must treat fb as a clock asynchronous to clk. The crossings are the first
synchronizer stages in bervane_fb_sync and bervane_level_sync. span_low and span_high are
timed like the bus inputs, which costs nothing, since they only reach the first flop.

Yosys (read_slang, synth, then dfflibmap and abc on the tt library of sky130_fd_sc_hd)
mapped the block before the span monitor with no latch to 377 cells, of which 72 were
flops (67 dfrtp, 5 dfstp), in 3648 µm². That count was not repeated. The flow's own
synthesis of this RTL (flow bench, area mapping) gives 468 cells, of which 77 are flops
(72 dfrtp, 5 dfstp), in 4025 µm², and the routed block has 538 cells with 11.86 ns of
setup slack and 0.099 ns of hold slack. ``verilator --lint-only -Wall`` is clean.

Verification
------------

Reset test
~~~~~~~~~~

``tests/rtl/reset_test.py`` builds ``tests/rtl/reset_test.sv`` with the RTL in Icarus and
prints ``unknown_outputs``. The testbench holds two copies of the block in reset from time
zero, one with every input at a known level and one with an idle bus (we = 0) whose addr,
wdata, fb, span_low and span_high are x. It releases reset and counts every output bit that is ever x or z in
the next eight cycles, and then reads every address. rdata of the idle copy is counted only
once addr is driven. The script fails on a build error, a crash or an unparsed line.

The result is ``unknown_outputs = 0``. ``tests/test_reset.py`` applies
``tests/rtl/unreset_icp.patch``, a deliberate test bug that removes the reset of the ICP
register, to a copy of the tree, and expects ``unknown_outputs = 8`` (icp and its read-back
in both copies).

Unit bench
~~~~~~~~~~

``tests/rtl/unit_bench.py`` runs ``tests/rtl/unit_bench.sv`` in Icarus and prints
``failures`` and ``unreachable_cases``. There is no analog model in this bench. A stand-in
fb source runs the ring at a set frequency for each band at vmid while hold is asserted.
Once hold has been released for 2 µs, the ring is taken to have been pulled to
N × 40 MHz if its band reaches that (0.6 to 1.44 times its vmid frequency, below any cap),
with fb edges within 40 ps either side of the reference edges. Otherwise the ring runs at
the nearest frequency it reaches. The tt table runs from 412 MHz in band 0 to 722 MHz in
band 7.

A monitor checks every cycle of every case: legal state changes only, POWER of 60 cycles,
PRECHARGE of at least 60, SEARCH of 120 (1 with band_override), no band change outside
SEARCH, pd, hold, kick, locked and cal_fail as the state table gives them, and span_exit
set only from LOCKED.

The results below are from ``python3 tests/rtl/unit_bench.py`` on this RTL, with the
stand-in fb source (no model, schematic or layout): 21 cases, 0 failures, 8 unreachable
cases.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - case
     - checks
     - result
   * - reset
     - ICP reads 1 and icp = 1, DIV reads N = 16, other registers and status 0
     - pass
   * - count at 0.5, 2.5 and 3.7 times the reference, and aligned
     - fb edges counted against the sum of the per-cycle counts, exactly
     - pass
   * - cold start, N = 16 and 12 at tt
     - LOCKED within 696 cycles of enable in the band the search should give, then 4000
       cycles without loss
     - pass, bands 5 and 1, 405 cycles
   * - cold start, ss at N = 16 and ff at N = 12
     - end bands that miss at vmid still lock
     - pass, bands 7 and 0
   * - ring capped 1.5% and 5% low
     - CAL_FAIL within 1600 cycles after two searches, locked = 0 there
     - pass. At 1.5% lock is declared once for 5 cycles and lol is set.
   * - drift of 1% after a confirmed lock
     - lol within 400 cycles, then CAL_FAIL after two searches, lol sticky and cleared by a
       STATUS write
     - pass, lol after 203 cycles
   * - override to band 0 at N = 16
     - CAL_FAIL within 1154 cycles, band 0 kept
     - pass
   * - hold_force written in ACQUIRE
     - never locked, CAL_FAIL within the two timeouts
     - pass
   * - override band 0.5% fast at vmid, hold_force from enable
     - never locked, CAL_FAIL, then locks after a restart with hold released
     - pass
   * - N = 16 above a ring capped at 600 MHz, then N = 14
     - CAL_FAIL, then the DIV write leaves it and the loop locks in the right band
     - pass
   * - refused DIV writes (N = 17 and 18) and an unchanged one in lock
     - div_error set, N unchanged, LOCKED held, STATUS write clears div_error
     - pass
   * - N stepped 12 to 16 in lock
     - each write goes to PRECHARGE and a new search, the band at every N as expected and
       at 16 the cold-start band
     - pass, bands 1 to 5
   * - restart and enable
     - restart goes to PRECHARGE and locks again without lol, enable cleared goes to OFF
     - pass
   * - span_exit in lock
     - span_low high from enable: nothing set before LOCKED, set within 3 cycles of it,
       sticky once span_low falls, cleared by a STATUS write. A one-cycle pulse of
       span_high sets it. A pulse whose set cycle meets the write stays set, one a cycle
       before the write is cleared, one a cycle after it stays. After a restart with
       span_high high nothing is set until LOCKED
     - pass
   * - span_exit in CAL_FAIL
     - both comparators high, band 0 forced at N = 16: CAL_FAIL after two searches and
       span_exit never set
     - pass

Two cases need the analog model and are run by the logic bench around it
(``benches/logic.py``, bench logic): a search entered from LOCKED with vctrl near either rail,
which must choose the cold-start band, and acquisition with the ring 0.3 V from vmid. That
bench also repeats the cases above on the model's parameters at tt, ss and ff.

Logic bench: warming after the search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These cases search and lock on one corner's parameters, and the model loads another
corner's parameter file 2 µs after the first lock (the harness's warm and warm_delay). The
ring, pump and regulator tables, vmid and the span monitor's thresholds follow the new
file, while the filter keeps the values it started with, which changes only how the loop
settles. The run lasts 45 µs from pd release. A case passes when the loop ends locked at
its N, and either G = Icp R Kn at the final vctrl lies within 0.14 to 0.30 with a bandwidth
of at most 3.6 MHz, both from the second corner's tables and filter, or span_exit was set
while locked. Each corner's span thresholds are the span monitor's own at that corner,
from the design note Span monitor.

The bench reads model/parameters/ss_cold.json and model/parameters/ss_hot_low_passives.json
beside tt, ss and ff. Without either file its cases fail with the reason given, and the
other cases still run.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - case
     - search on
     - lock after 2 µs on
     - result
   * - warm_cold_to_ss_n12 to _n16
     - ss, 1.71 V, -40 °C
     - ss (1.71 V, 125 °C)
     - fail, no ss_cold parameters
   * - warm_cold_to_hot_n12 to _n16
     - ss, 1.71 V, -40 °C
     - ss, 1.71 V, 125 °C, low passives
     - fail, no ss_cold parameters
   * - warm_hot_to_cold_n12 to _n16
     - ss, 1.71 V, 125 °C, low passives
     - ss, 1.71 V, -40 °C
     - fail, no ss_cold parameters

The results are from the logic bench (``signoff sim signoff/bervane.toml logic``) on the
committed model/parameters of tt, ss and ff and a model bench run at ss, 1.71 V, 125 °C
with low passives. The model bench did not run at ss, 1.71 V, -40 °C: it stops on its
hold-fit agreement (6.84 mV in the model against 9.6 mV on transistors at the first count),
and with that check set aside it stops again on the phase buffers' delay fit. All 22 other
cases passed (failures = 15, unreachable_cases = 7, unknown_outputs = 0).
