# Search level that follows the ring

The logic holds vctrl at vmid and binary-searches the band there, and the loop then locks from vmid.
vmid came from a resistor divider at 0.55 vdd.
It now comes from a replica of the ring's NMOS in the bias cell: first a diode pair in weak inversion under a ceiling of what the hold switches pass (the Fix and Results below), then one diode in moderate inversion over a fixed drop, for the start-up row (the last section).

## Symptom

In the bands bench with the divider, at ss, 1.71 V and -40 °C every band's usable span started at 1.02 V against vmid 0.936 V.
Every band ran below 480 MHz there, so the search returned band 7 for every N, and N = 12 locked at 0.997 V, under band 7's span.
At ff, 1.71 V and 125 °C the spans run from 0.66 to 0.87 V only, and at 0.936 V the search picked bands 0 to 3, whose lock points lay 104 to 150 mV above their spans.

## Cause

A span's low end is where the ring's Kn reaches the top of the loop-gain window, so the spans move with the ring's thresholds.
From -40 to 125 °C they fall by about 0.3 V at ss and at ff, and at 125 °C the ff spans end about 0.15 V under the ss spans.
A share of vdd stays put.

## Fix (first generator)

vmid is the voltage of two lvt NMOS diodes in series, at the ring's length (0.15 µm) and finger width, on 10 µA from the constant-gm core.
In weak inversion the pair falls with temperature and with a faster process about as far as the spans do.
The width (16 fingers) was chosen at ff, 1.71 V and 125 °C, where the spans are narrowest: on the tuning points of a run there with the filter at 3.78 kohm the search kept every lock point 50 mV inside its span for vmid from 0.735 to 0.795 V, and 16 fingers give 0.768 V there.

The current reaches the diodes through two minimum lvt NMOS in series with their gates at vdd, copies of the pump's hold switches.
At ss, 1.71 V and -40 °C the diodes alone give 1.25 V, but the hold switches can't pass more than about 1.0 V to vctrl, and the hold bench's deck read 236 mV there with the diodes alone at 24 fingers (1.23 V).
The copies put the ceiling at 0.94 V, and they also set vmid at tt and at ss.
In power-down the core's sinks are off, and the branch with them.

The bands bench now prints, for every N from 12 to 16, the band the search at vmid picks, the lock point (vctrl at N × 40 MHz on that band's tuning curve) and its margin to the nearer end of the band's usable span, negative outside.
Where a band runs within one count of 32 of the target at vmid, either band the search can end in is judged and the worse one kept.
search_span_margin_mv is the smallest margin over N.
The psr bench now searches at the bias cell's vmid, read from a DC sweep, where it used 0.55 vdd.
The stall probes' walk down now doubles its step and ends by halving, because at ff, 1.71 V and 125 °C the ring runs down to 0.29 V, 0.2 V under the first estimate, and eight rounds of 25 mV steps never reached it.

## Results (first generator)

Bands bench, run on 2026-12-22 as `signoff sim CONFIG bands --corner CORNER --samples 0` with signoff/bervane.toml at tt, ss and ff, signoff/bervane_range.toml at the three crossings and signoff/crossings/bervane_crossings.toml at ff_high_passives, one corner at a time, all on the same netlists (filter R 4.15 kohm, pump reference vdd / 7):

| corner | vmid (V) | span ends, low / high (V) | bands for N = 12 to 16 | lock points (V) | search_span_margin_mv (N) |
|---|---|---|---|---|---|
| tt | 0.951 | 0.814 to 0.817 / 1.133 to 1.142 | 2, 3, 4, 5, 6 | 0.970 to 0.980 | 154.9 (16) |
| ss | 0.814 | 0.714 to 0.727 / 1.015 to 1.023 | 7 for all | 0.878 to 0.999 | 16.1 (16) |
| ff | 1.041 | 0.868 to 0.874 / 1.187 to 1.196 | 0, 0, 0, 0, 1 | 0.985 to 1.097 | 94.3 (16) |
| ss_cold (ss, 1.71 V, -40 °C) | 0.939 | 1.000 to 1.002 / 1.270 to 1.295 | 7 for all | 0.998 to 1.071 | -1.5 (12) |
| ff_hot_low (ff, 1.71 V, 125 °C, low passives) | 0.768 | 0.680 to 0.697 / 0.859 to 0.861 | 5, 6, 7, 7, 7 | 0.784 to 0.845 | 14.4 (16) |
| ss_hot_low_passives (ss, 1.71 V, 125 °C, low passives) | 0.814 | 0.715 to 0.728 / 1.013 to 1.017 | 7 for all | 0.878 to 0.999 | 13.8 (16) |
| ff_high_passives (ff, 1.89 V, -40 °C, high passives) | 1.040 | 0.872 to 0.875 / 1.193 to 1.199 | 0, 0, 0, 0, 1 | 0.986 to 1.098 | 97.8 (16) |

vmid lies inside the pump's control range at every corner, and band_low, band_high and band_overlap were met in every run.
At ss, ff_hot_low and ss_hot_low_passives the smallest margin is N = 16 in band 7, the top band, 14 to 16 mV under its span's top.
No vmid moves it: on the ff_hot_low run's tuning points every vmid from 0.70 to 0.79 V gives the same 14.4 mV, and a higher vmid less.

Hold bench on the same netlists, error_mv at the first count: 0.04 mV at tt, 1.38 mV at ss and 0.50 mV at ff, and 8.10 mV at ss_cold, 4.84 mV at ff_hot_low and 1.44 mV at ss_hot_low_passives.
Standby bench at tt: 0.98 µA, of which the bias cell draws 0.4 nA.
The psr bench at tt (an earlier netlist with the diodes at 24 fingers) read vmid 0.935 V from the bias cell and met both rows (-44.6 dB, 32.1 MHz).

## Open (first generator)

At ss, 1.71 V and -40 °C the margin is still negative.
Every band runs below 480 MHz at any vmid that hold can reach there, so N = 12 ends in band 7 and locks 1.5 mV under its span.
On that run's tuning points the searched band would lock at least 40 mV inside its span with vmid between 1.04 and 1.21 V, which needs a hold path to vctrl and C1 that reaches 1.2 V at 1.71 V and -40 °C (for example an lvt PMOS beside each NMOS switch).
That is a change to the pump, and the ceiling's copies here would then be removed.

## Start-up against the search level, and the second generator

The start-up row reads the ring in band 0 with vctrl at vmid 1 µs after power-up, so band 0
must run at 300 MHz or more at vmid. On the tuning points above, band 0 reaches 300 MHz near
0.89 V at tt, 0.94 V at ss and at ss_hot_low_passives, 1.02 V at ss_cold, 0.80 V at ff_hot_low
and 0.85 V at ff. With the diode pair above the range configuration's start-up bench read
197.2, 290.1 and 220.1 MHz at ss_cold, ff_hot_low and ss_hot_low_passives (run on d6b2606),
and ss would have read near 220 MHz, where 0.55 vdd had given 311.6 MHz.

Band 0's 300 MHz point moves with process about as a threshold does, but only about 0.08 V
from -40 to 125 °C, because the ring runs near its devices' zero-temperature bias. The pair
in weak inversion fell 0.3 V over the same range, and its process spread between ss and ff at
125 °C was 30 to 50 mV where the 300 MHz points lie 0.14 V apart. Operating-point runs of the
bias cell alone at the seven corners with other variants (4 and 1 fingers; an lvt NMOS over an
lvt PMOS diode) showed the same.

The generator is now one lvt NMOS diode (0.8 µm, at the ring's length) in moderate inversion,
on the pump reference's current (vref over seven units of Rref, 8.8 µA at tt), under a drop of
seven units of Rref, which is vref and moves with vdd alone. The ceiling's copies are gone,
and the pump's hold switches have an lvt PMOS beside each NMOS (circuits/cp.spice), because the
NMOS alone stop near 1.0 V at ss_cold; the hold buffer's tail went from 60 to 90 sink units so
that C1 reaches the higher level at ss_cold by the first count.

Runs on these netlists (`signoff sim` of each bench alone at each corner, 2026-12-22):

| corner | vmid (V), bands bench | ring_startup (MHz) | hold_settling (mV) | search_span_margin_mv (N) |
|---|---|---|---|---|
| tt | 0.959 | 367.1 | 1.42 | 143.8 (16) |
| ss | 0.955 | 319.3 | 2.51 | 9.8 (12) |
| ff | see CI | see CI | 0.22 | see CI |
| ss_cold | see CI | see CI | 6.93 | see CI |
| ff_hot_low | 0.846 | 346.1 | 1.90 | -28.6 (12) |
| ss_hot_low_passives | 0.976 | 334.5 | 3.88 | 9.2 (12) |

At ff_hot_low the two needs leave almost no room: band 0 needs vmid above about 0.80 V, and
the searched bands' lock points stay inside their spans (which end at 0.86 V) only below about
0.817 V. The level there is 0.846 V, so the start-up row holds and the lock points of every N
lie 4 to 29 mV above their spans. A level with a wider spread between slow and fast devices at
the same temperature (a replica stage that also carries the PMOS, or a current that tracks the
ring's drive) is the next step.
