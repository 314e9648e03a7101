# Noise bench: the kick check at ff after the ring was doubled

## Symptom

With the ring core at twice its width, the model bench stopped at ff on its check of the ring's charge kicks: "kicks are not small enough: double kicks miss by 9.9 %" (limit 5 %). At tt and ss the same check read 1.6 and 0.7 %.

## Cause

Not the ring's nonlinearity but the step. Reruns of the saved ff kick deck, read by the bench's own analysis, gave:

| kick | maximum step | double kicks miss by |
|---|---|---|
| 5 fC | 30 ps | 9.9 % |
| 10 fC | 30 ps | 6.3 % |
| 20 fC | 30 ps | 3.4 % |
| 10 fC | 20 ps | 3.9 % |
| 10 fC | 15 ps | 0.80 % |
| 10 fC | 10 ps | 1.05 % |

A larger kick shrank the miss, and a finer step removed it, so the phase steps were within the integration error at 30 ps. The doubled ring's nodes carry twice the capacitance, so the same charge moves them half as far.

## Fix

10 fC kicks, twice the first ring's, and a 15 ps step in the kick run. At tt the miss is 0.71 %, and the model bench's noise runs took 96 s of CPU at tt against 97 s before (`signoff sim signoff/bervane.toml model --corner tt,ss,ff`, three corners side by side: 270, 284 and 358 s in all).
