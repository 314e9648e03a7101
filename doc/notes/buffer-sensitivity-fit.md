# Buffer supply sensitivity read from an unsettled fit

## Symptom

On the extracted ring the model bench read the phase buffers' delay moving 0.966 ps/mV at ff, against 0.11 ps/mV on the schematic ring, and the ripple jitter at ff came to 94.7 ps (limit 60 ps), 84.1 ps of it from the buffers (CI run on the extracted ring, 2026-12-21).

## Cause

The bench put buffers 0 to 3 on vdd + 20 mV and 4 to 7 on vdd - 20 mV in one 18 ns run, fitted an exponential to each buffer's edge delays and took the difference of the two groups' settled values.
Each buffer's self-bias (46 kohm behind 295 fF) settles for about 15 ns after the start, and each phase in its own way, because the ring starts from its kick with every phase at vs/2.
In that run at ff, the delays of phases 0 to 4 fell from 127 to 140 ps towards 119 to 126 ps, and those of phases 5 to 7 rose from 95 to 102 ps towards 122 ps.
The fit extrapolated drifts that were still far from their end, and gave settled delays from 69 to 127 ps.
The difference of the two groups was the difference of their drifts, not of their supplies.

## Fix

The bench now runs the deck twice with the supplies swapped, so that every phase is timed on both supplies over the same window (8 to 18 ns).
A phase's drift is the same in both runs, so the difference of its two mean delays leaves it out; the sensitivity is the mean of that difference over the eight phases (characterise.swapped_sensitivity, with tests: known slope under drifts of both signs, runs in the wrong order, a missing phase, too few edges, a garbled delay).
The second run costs about 20 s of CPU at ff and runs beside the first.

## Results

On the CI run's ff deck and its swapped copy (a check with ngspice outside the bench), the eight phases gave 0.09 to 0.16 ps/mV, 0.120 ps/mV in the mean.
With the fix, `signoff sim signoff/bervane.toml model --corner ff --samples 0` read 0.128 ps/mV and ripple_jitter 18.9 ps (buffers 11.1 ps), and the same at ss read 0.165 ps/mV (the old fit had read 0.100) and ripple_jitter 37.5 ps, both with the regulator of note regulator-heavier-ring.
