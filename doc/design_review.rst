Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had no part in the plan,
were given only the specification and the plan, and reported only faults that they could
show with a concrete case. A second reading of the plan and the specification added three
cases on the control logic (S1 to S3). After the first closed loop a reviewer who had no part
in the plan read the specification, the plan and the loop's measured figures and reported
faults between the parts still to be built (SR1 to SR5); the review of the first loop added
SR6 and SR7 from simulations of the landed design. A third reading, at the review of the logic,
the model and the ring's layout, added TR1 to TR9 from the crossings, the area script, the
layout script and transistor runs with a disturbance on vdd. L1 came from a DC operating
point of the pump and is not fixed. Every other fault below has been worked into the plan,
and the last column names the bench or test that covers it today.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A standard-threshold PMOS ring stalls near vmid at the slow, cold corner, and where
       it runs its gain is 3 to 40 /V, which puts the bandwidth at 5 to 8 MHz with up to
       9 dB of peaking.
     - critical
     - Ring, latches and leg switches on low-threshold devices, vmid at about 0.55 vdd,
       control range 0.65 V to vdd - 0.4 V, Kn of 1.1 to 1.8 /V at the lock point.
     - bands bench, which prints Kn at vmid in every band (kn_b0 to kn_b7) at every
       corner; rows band_low, band_high, band_overlap.
   * - R2
     - From discharged capacitors, vmid through R into 100 pF settles with a time
       constant of 0.8 to 2.1 µs, so the first band count sees vctrl 0.17 to 0.48 V low
       and picks a band one to four steps too fast.
     - critical
     - In hold the pump is off and a buffer of at least 100 µA drives vmid onto vctrl and
       directly onto C1; the power-up state lasts 1.5 µs.
     - hold bench, row hold_settling (vctrl against vmid when the first count starts,
       1.7 µs after pd release).
   * - R3
     - A rejection of -50 dB to 3 MHz and -38 dB above lets the ring path alone add 55 to
       93 ps peak to peak of ripple jitter near 3 MHz.
     - critical
     - Rejection mask of -50 dB to 3 MHz, then -50 + 20 log10(f/3 MHz) dB, capped at
       -38 dB.
     - model bench, row ripple_jitter: the ripple sweep of 100 kHz to 50 MHz uses the
       rejection that the model bench measures at its corner. The psr bench holds the
       rejection itself (rows supply_rejection, output_pole).
   * - R4
     - With Kn of 0.85 to 2.0 /V and Icp R moving by +23% and -14% over the corners, the
       bandwidth reaches 1.12 MHz with 2.26 dB of peaking at ff and 4.05 MHz at ss.
     - major
     - Loop gain window G = Icp R Kn of 0.14 to 0.30, Kn of 1.1 to 1.8 /V, and a pump
       trim.
     - model bench, rows bandwidth_low, bandwidth_high and peaking for every N from 12 to
       16 in the band that the search picks; the loop bench prints Kn at its lock point.
   * - R5
     - An agreement figure normalised by the step and taken over the settled tail passes a
       model with half or twice the loop gain at 10 to 14%.
     - major
     - Agreement is the rms difference over the first 20 reference cycles, over the rms of
       the transistors' response.
     - loop bench, row model_agreement; tests/test_loop.py shows half and twice the loop
       gain scoring 40 % or more.
   * - R6
     - From a 10 mV preset error the lock error after 60 cycles is still 425 ps at ss, and
       60 cycles on about 550 transistors take 20 to 125 minutes.
     - major
     - vctrl preset within 2 mV by a transistor frequency search, 80 cycles, a 3-cycle
       run timed at ss, and the two-run form where one run would exceed 30 minutes.
     - loop bench, which prints cpu_s and cycles_to_lock; rows lock_typical,
       lock_all_corners, lock_step.
   * - R7
     - With 32-cycle windows and a tolerance of ±1 count, a ring held 1.6% low is reported
       locked while fb slips a cycle every 1.6 µs.
     - major
     - A free-running count of reference minus fb edges must stay within ±1 for lock, and
       loss of lock is declared at ±2.
     - logic bench cases capped_1p5, capped_2p5 and capped_5 (row logic_bench), and the
       planted fault lock_without_slip.
   * - R8
     - An override to band 0 at N = 16 keeps every window at 29.6 counts and leaves the
       logic in ACQUIRE for good with every status bit at 0.
     - major
     - ACQUIRE times out (now after 512 cycles, SR4), searches once more and then fails
       calibration; CAL_FAIL holds vctrl at vmid and keeps detection running.
     - logic bench cases override_unreachable and unreachable_n (rows logic_bench,
       logic_unreachable).
   * - R9
     - The crossed rings also have a static state with both rings equal, and a noiseless
       transient from all zero can stay in it.
     - major
     - A kick input, held by the logic until the search, forces the differential state,
       and the latch to main-leg ratio keeps oscillation dominant in bands 0 and 7.
     - startup bench, row ring_startup (bands 0 and 7 from all zero, and once from the
       latched state).
   * - R10
     - With vctrl at the rail the ring runs 1.2 to 1.4 times its top-of-range frequency,
       and a divider sized for 1.2 times that can drop edges and hold the loop at the
       rail.
     - major
     - The divider must count correctly at 1.1 times the ring's frequency in band 7 with
       vctrl at vdd.
     - divider bench, row divider_margin.
   * - R11
     - The regulator's output pole scales with the ring current and the MIM corner; sized
       at 35 MHz at tt and 640 MHz, it falls to 23.5 MHz at ss and 480 MHz.
     - major
     - Bypass capacitor sized at ss for 480 MHz in the lowest-current band; rejection at
       50 to 100 MHz checked at ff with the higher pole.
     - psr bench, loaded with the ring's current at 480 and 640 MHz from transistor
       transients at each corner; rows output_pole, supply_rejection,
       supply_rejection_mismatch.
   * - S1
     - A search entered from LOCKED after a 10 µs reference pause starts counting 8
       cycles after entry while C1 is still near 0 V, and at N = 12 it ends in band 4
       instead of band 0; the loop then locks well below vmid with G near 0.31.
     - major
     - Every repeat search enters through a precharge state with hold and kick asserted
       for 60 cycles.
     - logic bench cases rail_low and rail_high (a search from LOCKED with vctrl near each
       end of the control range, through the precharge, picking the cold start's band).
   * - S2
     - Stepping N from 12 to 16 one step at a time while locked never slips far enough to
       search again, so the loop stays in the band chosen for 480 MHz, 0.3 V above vmid,
       with a bandwidth near 1.05 MHz at ss.
     - major
     - Every accepted DIV write that changes N goes to the precharge state and a new
       search from any active state.
     - logic bench case div_steps (N stepped 12 to 16 in lock picks bands 2, 3, 4 and 5,
       the bands of a cold start).
   * - S3
     - The pump trim had no reset value, and the natural value 0 selects 0.75 times the
       current, which puts the bandwidth at about 1.05 MHz at the low end of the gain
       window.
     - major
     - ICP resets to code 1 (nominal).
     - RTL reset test in Icarus (row logic_reset) and logic bench case icp_reset; the model
       bench and the loop bench run at the RTL's reset code.
   * - SR1
     - The first loop's CI took 52 min and about 322 CPU-minutes; the model, logic, faults,
       spacing samples, 10 more transistor cycles, the flow and an extracted netlist take it
       past 400 CPU-minutes, about 65 min on 8 cores.
     - critical
     - make ci within 60 min on 8 cores; each bench within its allowance measured alone at
       tt (block bench 10 CPU-minutes, loop 15, model 8, mismatch sample 1.5, logic and
       flow 5), made cheaper without checking less.
     - cpu_s printed by every bench; the README's table of CPU by bench and corner from a
       whole CI run.
   * - SR2
     - About 170 fF of gate load sits on each ring node against 15 fF of estimated wire, so
       an extracted ring at 0.48 to 0.86 of today's speed fails ring_startup at ss and
       leaves band 7 short of 640 MHz at ss.
     - critical
     - One stage drawn and extracted first, wire loads set from it, the ring resized until
       the extracted core keeps the slow-corner figures; locked row ring_top.
     - The first extracted ring ran at 0.78 of its schematic at every corner (62 fF of wire
       a node; ring bench 855 / 616 / 1181 MHz at tt / ss / ff against 1100 / 792 / 1506),
       which put band 0 at vmid near 240 MHz at ss. NMOS legs at the minimum length and
       every ring device 1.3 times wider, with the regulator's replica widened to match
       (half-width latches were tried and let the ring stall in band 0 at tt). The ring
       then drew 1.4 times its former current, and the regulator lost its rejection at ss
       (-34.97 dB); its pass devices went 1.4 times wider with 22 pF on vs (note
       regulator-heavier-ring). Figures on the extracted ring are in the README's results
       (CI run) and in notes ring-extraction and ring-resize. Covered by the ring_core configuration (drc, lvs, ring_top) and by
       every bench of the models configuration, which simulates the extracted ring.
   * - SR3
     - At ss band 7 at vmid runs 567 MHz and N = 16 counts 28.4 of 32; at ff band 0 runs
       564 MHz and N = 12 counts 37.6. An out-of-range test on the end band's count sends
       both to CAL_FAIL, though both lock.
     - critical
     - SEARCH always passes its band to ACQUIRE; only the ACQUIRE timeout, a second search
       and a second timeout lead to CAL_FAIL.
     - logic bench cases cold_ss_n16 and cold_ff_n12 on the parameters of those corners,
       both locking.
   * - SR4
     - Four 32-cycle windows leave 96 to 128 of 256 cycles, and a 0.32 V slew at 60 to 80
       mV/µs takes 4 to 5.3 µs, so ACQUIRE times out before the slew ends.
     - major
     - ACQUIRE timeout of 512 cycles.
     - logic bench cases ring_offset_up and ring_offset_down (the ring 0.3 V from vmid);
       lock_time from the model at every N and corner.
   * - SR5
     - At ff band 0 runs 0.71 % above 560 MHz at vmid, so with hold forced during ACQUIRE
       lock is declared with the loop open; CAL_FAIL can show locked beside cal_fail.
     - major
     - Lock is declared only while hold is released; locked = 0 in CAL_FAIL.
     - logic bench cases hold_force_near and hold_force_acquire.
   * - SR6
     - The ring stalls below vs of about 0.5 V, inside the pump's control range, so every
       band's span starts at 0 Hz: band_low reads 0 MHz and band_overlap 100 % whatever the
       bands do.
     - major
     - Bands judged over their usable spans, where the ring runs and Icp R Kn stays within
       0.14 to 0.30 with Icp and R measured at the corner; stall voltage and span ends
       printed.
     - bands bench (rows band_low, band_high, band_overlap) and the unit tests in
       tests/test_bands.py.
   * - SR7
     - Each phase buffer is on vdd outside the regulator and moves 0.5 to 0.74 ps per mV at
       tt, spending about 30 ps of the 60 ps ripple row.
     - major
     - Buffers at most 0.25 ps/mV at every corner, with duty cycle and spacing kept.
     - model bench (row ripple_jitter, with each path's share and buffer_ps_per_mv printed
       at its corner).
   * - TR1
     - The ring's vs and vss were single 0.8 µm met1 rails fed from one end, so the far
       stages sat 11 to 22 mV low at 1 to 2 mA, several ps of systematic phase error that the
       capacitance-only extraction can't show.
     - critical
     - Rails strapped over the columns and fed from both ends; a resistive extraction
       outside CI shows the drop and the spacing with it.
     - layout/ring_core.py (1.6 µm met1 rails with met2, met3 and met4 straps, pins at both
       ends and in the middle); ``make ring-rc`` and the design note "Ring core rails".
   * - TR2
     - out0 clocked the prescaler, whose clock devices' charge follows its count, so
       sampler 0 carried 2 to 5 ps of pattern jitter that an averaged spacing figure hides.
     - major
     - The prescaler is clocked from a tap inverter on buffer 0's internal node, with the
       same tap and a dummy on every buffer; spacing judged cycle by cycle with the divider
       running.
     - circuits/phase_buffer.spice and bervane_core.spice (tap); spacing bench (worst single
       cycle of 16 with the prescaler and counters running) and its unit test with a 3 ps
       shift on every fourth edge.
   * - TR3
     - pd left the phase buffers biased at their trip points, about 1 mA for the eight at
       tt.
     - major
     - Every phase buffer powers down: g held at vdd, the self-bias opened, out and tap
       low.
     - standby bench (standby_ua at every corner).
   * - TR4
     - At ss, 1.71 V, -40 °C every usable span starts above vmid, so the search picks band 7
       for every N and the bandwidth later reaches 4 to 5 MHz.
     - major
     - The search level follows the ring; a status bit for vctrl leaving the usable span;
       the model at every crossing.
     - bias (vmid from two lvt diodes at the ring's length, under a ceiling of the hold
       switches' reach); bands bench (search_span_margin_mv, every N, at every corner of
       both configurations); span_monitor and span_exit (RTL unit bench, logic bench's
       warming cases on the ss_cold, ss and ss_hot_low_passives parameters); model bench at
       every corner of both configurations; design notes Search level and Span monitor.
   * - TR5
     - The crossings and the spacing samples take CI to 72 to 80 minutes.
     - major
     - CI within 75 minutes on 8 cores with both configurations; buffers start at their
       settled charge; the longest benches first.
     - the README's CPU table of both configurations from a whole CI run; the buffers'
       start levels (characterise.buffer_start) from their running charge at tt and at ss,
       1.71 V, -40 °C. signoff starts benches in the order of the locked rows, so the
       longest benches can't be put first, and running the others at a lower priority
       did not shorten the loop benches. The loop bench alone at tt (2552 s of CPU
       against 2100 s) and the reasons its two whole-core runs were not shortened are in
       the design note "CI over its 60 minutes". Not met: on the pending list as ci_budget.
   * - TR6
     - With 20 mV at 3 MHz on vdd the transistor loop moved out0 by 52 to 55 ps peak to peak
       where the model gave 18.9 ps: the ring slowed 17 ppm/mV at a held vs through the
       buffers' input, and a vdd step kicked vctrl through a node that follows vdd.
     - critical
     - Every path from vdd to the ring's frequency and to vctrl removed in the circuit or
       carried by the model; the transistor loop with ripple against the model within 20 %.
     - loop bench (ripple_transistor_ps, ripple_agreement_pct, row ripple_agreement); model
       bench (ripple_jitter with the shares of the ring's load, its supply current and
       vctrl); the design note "Supply paths to the phases".
   * - TR7
     - Three rows miss at crossings inside the specified range.
     - critical
     - A second configuration with three crossings in CI.
     - signoff/bervane_range.toml in make ci (bands, startup, hold, divider, psr, model and
       loop at ss_cold, ff_hot_low and ss_hot_low_passives); its misses are rows of
       signoff/pending under bervane_range:spec.
   * - TR8
     - The area script counted one unit of each multiplied device.
     - major
     - Every unit counted; MIM over circuits stated, not assumed.
     - scripts/area_estimate.py and its unit tests (m and mult on each kind of device); the
       README's area table.
   * - TR9
     - The bandwidth sits at 2.7 to 2.8 MHz at tt against the customer's 2 MHz, and Icp R
       moves from 0.068 to 0.150 V over the corners and crossings.
     - major
     - The pump's reference is a voltage over a res_high_po resistor matched to R;
       bandwidth 2.0 MHz ±10 % at tt.
     - bias (vdd / 7 over seven units of R's resistor); model bench (icp_r_v, bandwidth and
       peaking rows at every corner of both configurations); design note Pump reference.
   * - L1
     - Out of hold at ff and 125 °C the lvt PMOS hold switches leak about 94 nA into vctrl
       and C1 at every vctrl, about 130 ps of static phase offset.
     - major
     - None yet.
     - pending row pump_leak_top_hot.

Figures against the fixes
-------------------------

From the CI run of 2026-12-21 (whole ``signoff run`` of signoff/bervane.toml on a clean
clone, schematic, tt, ss and ff), unless a line names another run:

- R1: the low-threshold ring runs in every band at every corner. Kn at the lock point of N =
  16 reads 2.54, 1.99 and 2.48 /V, above the planned 1.1 to 1.8 /V; the filter was set from
  the measured gain (R 4.7 kΩ, C1 160 pF, C2 5.3 pF), and the model rows judge the result:
  bandwidth 2.50 to 2.61, 2.67 to 3.08 and 1.92 to 2.36 MHz, peaking 1.08, 0.90 and 1.52 dB.
- R2: hold_settling reads 1.07 mV at tt, 2.09 mV at ss and 0.20 mV at ff (limit 10 mV). At
  ss, 1.71 V and -40 °C (make crossings) it reads 9.58 mV; listed as crossing_ss_cold.
- R3: ripple_jitter reads 23.0, 38.3 and 16.7 ps (limit 60 ps). At ss the worst frequency is
  1.34 MHz and the ring path alone carries 46.0 ps there (the paths partly cancel); at tt
  and ff it is 39.5 MHz, where the buffers carry 12.9 and 10.1 ps. At ff, 1.71 V, 125 °C
  with low passives it reads 122.7 ps (make crossings); listed as
  crossing_ripple_ff_hot_low.
- R4: see R1; the gain G = Icp R Kn at N = 16 reads 0.243, 0.246 and 0.197 in the model
  bench.
- R5: model_agreement reads 2.4, 4.1 and 2.4 % (limit 20 %) over the 20 cycles after the
  step, and the unit test scores half and twice the loop gain above 40 %.
- R6: the loop bench uses the two-run form. It locks at every corner (9.8, 30.5 and 9.8 ps
  over the last ten of 80 cycles), and the 21 transistor cycles hold 16 ring cycles per
  reference cycle with a correction of the right sign at every corner. The fitted run needs
  8, 8 and 27 cycles to stay within 100 ps; the design note "Slow settling at ff" explains
  ff.
- R7, R8, S1 to S3, SR3 to SR5: the logic bench reads failures 0 and unreachable_cases 7,
  and the reset test unknown_outputs 0.
- R9: ring_startup reads 394.4, 312.7 and 537.4 MHz (limit 300 MHz); the latched case shows
  0 MHz before the kick and starts when the kick falls. At ss, 1.71 V and -40 °C it reads
  200.9 MHz (make crossings); listed as crossing_ss_cold.
- R10: every N divides at twice the ring's frequency in band 7 with vctrl at vdd, where the
  search stops, at every corner (limit 1.1).
- R11: the output pole reads 31.0, 27.8 and 39.5 MHz (limit 25 MHz) and the worst rejection
  -45.1, -41.5 and -45.2 dB (limit -35 dB); over 30 mismatch seeds at tt it lies between
  -47.2 and -42.7 dB. At ss the rejection at 100 MHz is short of the R3 mask; listed as
  regulator_mask_ss.
- SR1: the CI run took 50 minutes on 8 cores; the README's table gives the CPU of each
  bench and corner. Alone at tt the bands bench took 617.6 s against its 600 s allowance
  (listed as cpu_allowances); start-up 558 s, model 424 s and the rejection samples 74 and
  84 s are within theirs.
- SR6: band_low reads 337.3, 308.1 and 362.6 MHz, band_high 1244, 1107 and 1395 MHz, and
  band_overlap 91.2, 92.0 and 92.4 %, each over the usable spans (design note "Band rows on
  usable spans").
- SR7: the buffers move 0.151, 0.121 and 0.115 ps/mV (at most 0.25) on a quiet rail of their
  own (design note "Phase buffer supply sensitivity"), and the divider 0.124, 0.147 and
  0.070 ps/mV with its fb edge taken from the prescaler (design note "Divider delay against
  the supply").

From the CI run of 2026-12-22 on 56b022e (the design as it stands), for the third round:

- TR1: the rails have met2, met3 and met4 straps and pins at both ends and in the middle; by
  hand the lowest stage sits 0.49 mV under the pins at 10.78 mA (ff, band 7), and the
  resistive extraction puts the stages within 0.49 mV of each other there but 5.14 mV under
  the pins, most of it common to every stage (``make ring-rc``, design note "Ring core
  rails"; on the pending list as ring_rail_drop). With the rails resistive the spacing error
  at tt moves by 0.33 ps.
- TR2: the prescaler is clocked from buffer 0's tap, and each buffer has the same tap and a
  dummy. The spacing bench judges every single cycle of 16 with the divider running: 3.03 to
  22.78 ps over 30 seeds (phase_spacing, pending), worse than before because of the buffers'
  input stage added for TR6 (design note "Supply paths to the phases", section Cost).
- TR3: standby_current reads 0.91, 3.58 and 0.86 µA with pd asserted (row of the project's
  own, at most 10 µA); the divider draws more for some hundreds of microseconds after pd while
  its floating nodes drift (pending, design note "Standby current").
- TR6: every path found is removed in the circuit or carried by the model: the buffers' input
  stage on a copy of vs (the ring's frequency against vdd at a held vs from 690 ppm to 30 ppm
  for 50 mV at tt), native cascodes on the regulator's input (the vdd kick into vctrl from
  0.45 to 0.14 mV), and the model bench measuring the ring's load and supply current against
  vdd and vdd into vctrl. ripple_jitter reads 35.4, 28.3 and 47.3 ps; the transistor loop
  with 20 mV near the bandwidth reads 32.3, 24.6 and 26.8 ps against the model's 40.0, 25.3
  and 47.3 ps (ripple_agreement, missed at tt and ff, pending).
- TR8: scripts/area_estimate.py counts every unit; the analog core is estimated at
  0.238 mm².

The reviewers found no fault in the power (6.7 mW planned against 14 mW; the loop bench
reads 4.62 mW at tt), the area, or the random jitter budget (8 to 10 ps against 15 ps; the
model bench estimates 7.33, 7.67 and 6.75 ps from simulated sensitivities and device noise,
with the regulator's share over its budget, listed as regulator_noise). Nobody checked the
regulator's open-loop rejection and replica mismatch at 30 to 100 MHz, the phase buffers'
duty cycle and spacing under mismatch, the spur budget, or the layout at review time.
