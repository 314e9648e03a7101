# Model: the hold buffer's slew

## Symptom

In the crossings run of 2026-12-21 (`make crossings`) the model bench stopped on its hold check at two crossings.
At ss, 1.71 V, -40 °C with high passives the fit gave 6.82 mV at the first count against the hold bench's 9.58 mV, and at ff, 1.89 V, -40 °C with high passives 1.58 mV against 0.20 mV.
The check allows 1 mV.

## Cause

The hold buffer's 300 µA tail limits its output current, so vctrl and c1 rise together in a straight line from the moment the bias starts, at 1.05 V/µs with the high passives at -40 °C and up to 2.9 V/µs at ff, 125 °C with the low ones.
Only near vmid do they settle through the buffer's output and its two switches.
The model drove both nodes through one resistance from a fitted start time.
The fit took the tail alone (from where c1 reaches 99 % of its end) and let the start time absorb the ramp, so the model's precharge missed the transistors' by 0.13 to 0.62 V halfway up.

The tail was not right either.
vctrl reaches the buffer through a switch a sixth the width of c1's, and on transistors it leads c1 by only 1.4 mV of 11 mV at the first count at ss, -40 °C.
With one resistance to both nodes the model's vctrl sits much nearer vmid than its c1.
The old fit, rerun on the hold bench's waveforms at that crossing, matches c1 at the first count (10.97 mV against 10.96 mV) and misses vctrl (6.84 mV against 9.60 mV).
Where the tail has nearly settled to the buffer's offset (tt, ss, ff and both 125 °C crossings) the two nodes agree, and so did the old fit.

## Fix

The hold path has two parts, both fitted to the hold bench's own run at the corner (characterise.fit_hold):

- hold_slew is c1's rate between 20 % and 60 % of its last value, and hold_start is where that line leaves c1's starting level.
- hold_r_c1 and hold_r_vctrl are the resistances from the buffer to each node, fitted with the buffer's target by least squares on both nodes from where c1 first reaches 99 % of its end. A coarse grid is followed by at most 100 Levenberg-Marquardt steps on the logarithms of the resistances.
  Both resistances are kept between 10 Ω and 100 MΩ, because where vctrl settles through R alone its own resistance is barely seen, and the first ff run of the new fit stepped off along it until the resistance underflowed.

In the model (filter_model) both nodes move towards vmid at hold_slew while (vmid - c1) / hold_r_c1 + (vmid - vctrl) / hold_r_vctrl asks for more than hold_slew (C1 + C2).
From that point the two resistances take over, so the current is continuous where the pieces meet.
The model bench still stops when the fitted vctrl misses the hold bench's at the first count by more than 1 mV.

The new fit on the hold bench's waveforms (`signoff sim` of the hold bench at each corner and crossing, with the circuits of commit 0c4d8da, and R, C1 and C2 from characterise.filter_cell at the same corner):

| corner | hold_slew (V/µs) | hold_start (ns) | hold_r_c1 (Ω) | hold_r_vctrl (kΩ) | bench (mV) | fit (mV) | worst c1 error (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.81 | 182 | 659 | 9.1 | 1.07 | 1.09 | 9.9 |
| ss | 1.63 | 214 | 930 | 10.0 | 2.10 | 2.23 | 13.7 |
| ff | 2.07 | 154 | 469 | 8.7 | 0.20 | 0.17 | 14.3 |
| ss_cold | 1.05 | 313 | 1058 | 10.3 | 9.60 | 9.76 | 8.3 |
| ff_hot_low | 2.88 | 129 | 615 | 7.9 | 0.84 | 0.86 | 19.7 |
| ss_hot_low_passives | 2.75 | 148 | 805 | 8.1 | 3.95 | 4.04 | 20.3 |
| ff_high_passives | 1.07 | 271 | 657 | 13.5 | 0.17 | 0.28 | 13.6 |

The worst c1 error over the whole 1.75 µs run was 131 to 616 mV with the old fit.
It now falls at the foot of the ramp or where the ramp meets the tail, the two corners that the transistors round more softly than the model.
hold_start here is from the deck's start, and the model bench takes off the 110 ps before pd falls.
