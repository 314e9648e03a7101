# Spacing bench: a wrong operating point with device bypass

## Symptom

With ngspice's device bypass on from time zero, 9 of the 30 mismatch samples of the spacing bench failed its check that the timed run lies within 1 % of 640 MHz. In those samples the operating point had the regulator's replica 0.32 V under vctrl and 164 mA drawn from vdd, so vs started near 1.5 V.

## Cause

Bypass skips device evaluations whose terminal voltages moved little. In the operating point and the first steps after the kick's breakpoints it left the replica loop unsolved at some seeds.

## Fix

The timed run stops at 0.2 ns, turns bypass on and resumes. Bypass still takes 18 % off the CPU of a sample and moved error_ps by 0.05 to 0.08 ps at tt, and the 30 samples all solve.
