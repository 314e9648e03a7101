# Model: the detector's static offset

## Symptom

The loop bench's model, started at its own lock point with the settling run's 1 ns step,
settled to fb 47.8 ps behind ref at tt and stayed there (a 400-cycle run of the model alone on
the parameters of `signoff sim signoff/bervane.toml loop --corner tt`). The transistor loop's
settling run ends within 13 ps of zero at tt. Over the 20 cycles of the agreement the model ran
40 to 50 ps above the transistors from the tenth cycle on, and its cycles to lock read 39
against 8, because its tail sat on a 48 ps offset.

## Cause

The model starts up at ref + pfd_delay and dn at fb + pfd_fb_delay, and clears both one reset
pulse after the later one. Both delays came from the detector run, where the inputs are 1.5 ns
apart and each delay is the turn-on of one switch's current, timed by its charge. At tt they
read 469.6 ps (ref to up current) and 430.6 ps (fb to dn current), so the model locked where
the two turn-ons meet, 39 ps plus 8.6 ps from the up and dn mismatch over the reset pulse.
Near lock the switches turn on and off together, and the transistor detector and pump decide
their offset by the turn-off of each switch and its charge injection, which the turn-on delays
do not carry.

A scratch run of the detector and pump with vctrl held at 1.003 V and fb repeated every 25 ns
at -90, -45, 0, 45 and 90 ps from ref gave -1.93, -1.00, -0.02, +0.97 and +1.91 fC a cycle
after the first: no charge at +1 ps, and a slope of 21.3 uA.

## Fix

The model bench and the loop bench now run the detector and pump near lock
(characterise.near_lock): two copies with fb 40 ps before and 40 ps after ref, three events a
reference period apart, the first dropped and the last two required to agree. The detector's
latches start reset by .ic: from the operating point they sat half on, and the pump's inner
nodes started at the rails and bled up to 0.7 uA into vctrl for 30 ns, which spoiled the second
event by 4 to 6 fC. The zero of the charge is the static offset, and pfd_fb_delay is set so
that the model's own zero falls there (pfd_fb_turn_on keeps the measured turn-on for the
record). In the model bench runs of 2026-12-21 the offsets read -0.4 ps at tt, -14.4 ps at ss
and +13.1 ps at ff (vctrl at vmid, schematic), which moved pfd_fb_delay by +47.2, +49.4 and
+35.0 ps; the slope of the charge gives 21.8, 24.3 and 21.8 uA.

In the loop bench runs of 2026-12-21 the agreement over the 20 transistor cycles reads 2.4 %
at tt, 4.1 % at ss and 2.4 % at ff (10.9 %, 14.8 % and 9.9 % before), and the model's settling
from its lock point ends within 10.5 to 22.6 ps of zero after 80 cycles (58 to 63 ps before).
