# Divider delay against the supply

The model bench at tt read 64.8 ps peak to peak of ripple jitter against the specification's 60 ps, with 19.8 ps from the divider alone.
Its out0-to-fb delay was 423 ps and moved 0.44 ps per mV of vdd, because the fb edge ran through the prescaler, the counters' two clock inverters, the master-slave retiming flip-flop and two more inverters.
A delay that moves near 40 MHz is sampled by the detector and folds into the loop bandwidth, so it reaches every phase in full.
The plan gives the divider 8 ps, which needs at most 0.2 ps/mV at tt, ss and ff.

## Design

fb is now the prescaler's own output edge, gated by a terminal count that the counters set a whole prescaler cycle earlier.
The path from out0 is four stages: the output stack of the second flip-flop (q2 falls), the output inverter (out rises), a NAND with the terminal count (fbn falls) and the fb driver.

- The counters still decode count 0 (dfb), as the old retiming flip-flop did.
- A latch passes dfb while out is low and holds it while out is high, so its output sf stays put for the whole out high phase. The counters move after the rising out edge, behind two clock inverters and their own slave latch, while the latch closes on out itself.
- fb rises one NAND and one inverter after out and falls with out, before the latch opens again. fb is therefore high for two or three clock periods, 3.5 to 5.3 ns at 640 MHz and 1.3 ns at 1.1 times the ring's top frequency at ff (2121 MHz).
- The NAND's clock input is on the output side of its stack and both of its NMOS are low-threshold. The out PMOS (4.2 um) and the fb PMOS (8.4 um) are wide, with small NMOS, because only the rising edges are timed.
- sf low still means fb low, so the characterisation deck's start at count 3 with sf low gives fb on the second prescaler edge, as before.

The wide out PMOS has a high switching point, so it passes on the dip that the second flip-flop's q2 has at clock edges where it stays high: until b2 has discharged, the output stack still conducts.
With the old stage-two sizes, a 1.26 um output stack and a 3.36 um out PMOS, q2 fell to about 0.75 V at ss and out rose to 0.47 V, and with a 1.68 um output stack fb got a runt pulse.
We widened the b2 discharge path (Xn22 to 1.68 um, Xc32 to 1.05 um) against a moderate output stack (Xc42 and Xn32 at 1.26 um).
At N = 16 and 640 MHz q2 now stays above 0.96 V at ss (1.03 V at tt, 1.13 V at ff). At every N from 12 to 16 at 640 MHz, out stays below 81 mV and fb below 5 mV while they are low.

The clock load on out0 rose, so the dummy was tuned again.
With the dummy's first-stage PMOS copies at 0.7 um and its other copies as before, a phase buffer output with the dummy rises and falls within 0.2 ps of one with the prescaler and counters at tt, ss and ff.
The prescaler and counters add 14.8 ps to a phase buffer's rising edge at tt, against 13.7 ps before.

## Results

All figures are from the schematic.
Delay and sensitivity come from `characterise.divider` (N = 16 at 640 MHz, vdd ± 20 mV), in scratch runs on the header of each corner's divider bench run.
The same deck with a 2 ps time step, in place of its 20 ps, is given beside it.
Margin, power and CPU come from `signoff sim signoff/bervane.toml divider --corner X --samples 0` on the circuits before and after the change.

| corner | delay before | delay after | ps/mV before | ps/mV after | ps/mV after, 2 ps step | margin before | margin after | power before | power after | bench CPU before | bench CPU after |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 423 ps | 124 ps | 0.437 | 0.124 | 0.115 | ≥ 2.0 | ≥ 2.0 | 69 µW | 81 µW | 453 s | 354 s |
| ss | 559 ps | 158 ps | 0.583 | 0.147 | 0.157 | ≥ 2.0 | ≥ 2.0 | 64 µW | 76 µW | 447 s | 299 s |
| ff | 331 ps | 97 ps | 0.319 | 0.070 | 0.081 | ≥ 2.0 | ≥ 2.0 | 74 µW | 86 µW | 510 s | 288 s |

Every N from 12 to 16 divides at twice the ring's frequency in band 7 with vctrl at vdd at every corner, where the bench's search stops.
The divider power is well inside the 0.6 mW budget.

With these cells the model bench at tt (`signoff sim signoff/bervane.toml model --corner tt`, model on schematic blocks) reads ripple_jitter_ps 50.8 ps at 39.5 MHz, of which 5.6 ps is the divider, against 64.8 ps and 19.8 ps in the same run on the old cells.

Two caveats:

- The 20 ps time step moves the sensitivity by about 0.01 ps/mV at the three corners, and by 0.05 ps/mV at ss and -40 C, a crossing outside the sign-off corners (0.245 ps/mV at 20 ps and 0.195 ps/mV at 2 ps, against 0.84 ps/mV before).
- The same model run reads rj_divider_ps 4.46 ps against 0.11 ps before. The out crossing lies in the same 20 ps time step as the fbn crossing, so the edge tracer does not see it and steps from fbn to the latch nodes sf and mf, which are settled (sf moves 42 mV near the edge). The divider's own stages on that path, fb and fbn, read 21 to 25 fs of white edge noise.

## What was tried

Each line is a scratch run of the `characterise.divider` deck with the cells named, at ss unless stated.

1. The gate and latch with first-cut sizes (1.68 um NAND, 0.84 um out PMOS) gave 247 ps and 0.25 ps/mV at tt. A 2 um out PMOS gave 205 ps and 0.20 ps/mV at tt, and 266 ps and 0.27 ps/mV at ss.
2. Skewed gates and a wider output stack (Xc42 at 1.26 to 1.68 um) gave 176 ps and 0.19 ps/mV, but out rose to 0.47 V in the q2 dip, and at 1.68 um fb had a runt pulse.
3. q2 itself on the out port with a NOR to fb, two stages from the clock, gave 156 ps but 0.19 ps/mV. The delay of the NOR's stacked PMOS changes by 0.15 % per mV, against about 0.1 % for the other stages.
4. A three-high output stack, whose third NMOS is off whenever a2 is high, removed the dip. With low-threshold devices it gave 0.138 ps/mV at ss, 0.105 at tt and 0.081 at ff. But the extra inverter on a2 and 3 to 4 ps more delay on the phase buffer cost the prescaler its top frequency: N = 13 failed at twice the ring's frequency at tt and ss, and the divider bench read margins of 1.88 and 1.94 and took 1365 s and 1428 s of CPU for its search. We dropped it.
5. The design above keeps standard-threshold devices in the prescaler and sizes the b2 path against the dip.
