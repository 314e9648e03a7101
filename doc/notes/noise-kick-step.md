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

## The kick check at ss with the search level that follows the ring

With the search level following the ring and the filter reset for 2.0 MHz, band 7 locks at ss
(1.71 V, 125 °C) with vs near 1.02 V, and the model bench stopped there and at
ss_hot_low_passives on the same check: "double kicks miss by 6.5 %" and 5.7 %. Reruns of the
saved ss kick deck, read by the bench's own analysis, showed that the miss came from neither
the charge nor the step:

| kicks | charge | maximum step | double kicks miss by |
|---|---|---|---|
| 20 | 10 fC | 15 ps | 6.47 % |
| 20 | 10 fC | 10 ps | 6.41 % |
| 20 | 10 fC | 7 ps | 6.32 % |
| 20 | 5 fC | 10 ps | 6.40 % |
| 20 | 2.5 fC | 10 ps | 6.40 % |
| 40 (stride 37) | 10 fC | 15 ps | 1.71 % |

A double kick is judged against the single kicks' sensitivity interpolated at its phase, and
at this lock point the sensitivity has peaks narrower than the 18° between 20 phases. The kick
run now takes 40 phases (stride 37, so that the kicks stay 1.9 periods apart), which also gives
the noise budget a finer impulse sensitivity. The kick run's CPU rose from 47 to 83 s in
these reruns.
