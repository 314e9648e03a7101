# Span monitor

The search picks the band at one die temperature, and nothing reported a loop that later drifted out of its band's usable span.
At ss, 1.71 V and -40 °C every usable span starts near 1.03 V while vmid is 0.936 V, so the search returns band 7 for every N, and N = 12 locks where Kn is about 4.6 /V (G about 0.33).
Once the die warms to 125 °C without a new search, G reaches 0.32 to 0.44, about 4 to 5 MHz of bandwidth against 3.6 MHz (design review, third round, TR4).

The cause is that vmid is a fixed share of vdd while the spans move with process and temperature.
A level that follows the ring will replace it, so that the spans sit around vmid at every corner.
A loop that was searched cold and has since warmed (or the reverse) can still leave its span, and the logic can't see this from the fb count, because the loop stays in lock.

## Circuit

circuits/span_monitor.spice holds two continuous-time comparators on vctrl, placed in bervane_core.
span_low is high while vctrl lies below vmid - dL and span_high while it lies above vmid + dH.
Both are full-swing levels on vdd and low in power-down.

- Each comparator is an lvt NMOS pair with an lvt PMOS mirror load, a PMOS common-source stage and inverters.
  The standard PMOS needs about 1.1 V of gate drive at 2 uA, which left the first pair in triode.
- A res_high_po resistor in the source of one input device sets the threshold.
  At balance each input device carries Ib, so the threshold is Ib R.
- Ib is (vdd - Vgs) over a res_high_po resistor, so each threshold is set by a ratio of resistor lengths and moves with vdd and Vgs only.
  dL and dH move by about 2.1 mV per um of Rlow or Rhigh at tt.
- vmid drives the diode side of both pairs, so the output swing kicks vctrl (160 pF) and not vmid.
  With vmid on the output side the high comparator chattered for about 0.1 us at each crossing.
- The first inverter after each second stage is long (l = 4 um), so that vctrl resting at a threshold adds little current.
  A .dc sweep of vctrl through each threshold at tt read 9.1 to 13.1 uA for the whole monitor, the thresholds included.

## Thresholds

The thresholds were chosen from the bands bench's span ends around vmid at tt, ss and ff (CI run on 56b022e; our own runs of the bench at tt and ss gave the same figures), and from the lock points that the search gives on the model's parameters at those corners.

| corner | vmid (V) | vmid minus lowest span end (mV) | highest span end minus vmid (mV) | lock points about vmid, N = 12 to 16 (mV) |
|---|---|---|---|---|
| tt | 0.986 | 64 to 69 | 303 to 324 | +18 to +37 |
| ss | 0.936 | 6 to 11 | 463 to 486 | 0 to +69 |
| ff | 1.035 | 146 to 149 | 183 to 195 | -40 to +44 |

dH must lie above the highest lock point (+69 mV at ss) and below the nearest upper span end (183 mV at ff), and we set it near 150 mV.
dL must lie beyond the lowest lock point (-40 mV at ff) and inside the nearest lower span end (64 mV at tt), and we set it near 57 mV.
At ss no dL does both today, because the spans start 6 to 11 mV under vmid.
There the lower comparator trips 44 to 49 mV below the span's end, and a loop that drifts into that gap is not flagged.

Both thresholds must be checked again on the new vmid, with the bands bench's span ends and the lock points at every corner and crossing, and moved by the lengths of Rlow and Rhigh.

## Thresholds on the search level that follows the ring

Once vmid followed the ring (design note Search level) the spans moved against vmid. On the
final level the bands bench (runs of each corner alone on the final netlists) read:

| corner | vmid (V) | lowest span end minus vmid (mV) | highest span end minus vmid (mV) | lock points |
|---|---|---|---|---|
| tt | 0.959 | -145 | +174 | inside, 144 mV or more from the ends |
| ss | 0.955 | -228 | +60 | inside, 10 mV or more from the ends |
| ff | 0.952 | -87 | +241 | inside, 84 mV or more from the ends |
| ss, 1.71 V, -40 °C | 1.026 | -23 | +243 | inside, 27 mV or more from the ends |
| ff, 1.71 V, 125 °C, low passives | 0.846 | -150 | +14 | 4 to 29 mV above the spans' tops |
| ss, 1.71 V, 125 °C, low passives | 0.976 | -250 | +37 | inside, 9 mV or more from the ends |

No pair of fixed offsets from vmid matches every span end: the lock points at ff reach about
130 mV above vmid inside their span, where the span at ss ends 60 mV above it. Rlow is 19 um
and Rhigh 71 um, so that no lock point inside its span sets span_exit at any corner, with the
lower threshold 14 mV beyond the nearest lower span end (ss_cold). Our deck (below, with the search
level's final circuit) read:

| corner | dL (mV) | dH (mV) | mean supply over the ramps (uA) |
|---|---|---|---|
| tt | 42.1 | 150.5 | 11.41 |
| ss | 41.0 | 146.2 | 9.43 |
| ff | 43.9 | 157.0 | 13.99 |
| ss, 1.71 V, -40 °C | 36.9 | 131.5 | 9.13 |
| ss, 1.71 V, 125 °C, low passives | 39.9 | 142.7 | 12.20 |
| ff, 1.71 V, 125 °C, low passives | 41.7 | 147.9 | 12.62 |

What this leaves unflagged: above the span at ss and ss_hot_low_passives vctrl can travel 86
and 106 mV past the span's top before span_high trips, and at ff_hot_low the lock points
already lie above the spans' tops and are not flagged; below, the gaps are 14 mV at ss_cold and 43 to 210 mV at the other corners. These are the limits of a monitor whose thresholds follow
vmid rather than the ring's gain; the logic bench's warming cases judge what they do to the
loop.

The figures below are those of the first thresholds, on the first search level.

## Figures

A deck of our own (outside the benches) ran bias (committed, for vmid), span_monitor with 22 fF on each output, and vctrl through 4.7 kohm ramping from 0.6 to 1.5 V in 40 us and back, then pd.
The threshold is the mean of vctrl minus vmid at the rising and the falling crossing, which differ by 2 to 5 mV.

| corner | dL (mV) | dH (mV) | mean supply over the ramps (uA) | with pd (uA) |
|---|---|---|---|---|
| tt | 56.9 | 150.7 | 11.3 | 0.003 |
| ss | 55.2 | 146.1 | 9.5 | 0.021 |
| ff | 59.5 | 157.7 | 13.6 | 0.002 |
| ss, 1.71 V, -40 °C | 49.4 | 130.9 | 9.4 | 0.002 |
| ss, 1.71 V, 125 °C, low passives | 53.7 | 142.5 | 12.4 | 0.021 |
| ff, 1.71 V, 125 °C, low passives | 56.5 | 148.5 | 12.3 | 0.36 |

Both outputs switched once each way at every corner and sat at 0 V with pd.
Each switching edge draws a peak of 32 to 63 uA for about 15 ns.
The standby bench at tt read 0.907 uA for the whole core, of which the span monitor drew 0.0008 uA.
Mismatch was not simulated.

## Logic and model

span_exit is bit 7 of STATUS, sticky and cleared by a write, and set in LOCKED only (Control logic, section Span monitor).
The model's span_model compares vctrl with the parameter file's vmid and its span_below and span_above, and the logic bench gives each corner the figures above.

The logic bench searches on one corner's parameters and loads another's 2 us after the first lock, for every N from 12 to 16.
A case passes when the loop ends locked with G within 0.14 to 0.30 and a bandwidth of at most 3.6 MHz at the second corner, or with span_exit set in lock.
The cases are cold to ss, cold to ss with low passives (both at 1.71 V and 125 °C), and the last back to cold.

## Open

- The warming cases have not run, because the model bench does not run at ss, 1.71 V, -40 °C.
  On this design it stops on its hold-fit agreement (6.84 mV in the model against 9.6 mV on transistors at the first count), and with that check set aside it stops on the phase buffers' delay fit.
  The logic bench lists the fifteen cases as failed until model/parameters/ss_cold.json and ss_hot_low_passives.json exist.
- The monitor sees where vctrl sits, not Icp R.
  In a run outside the bench that searched on ss and locked on ss, 1.71 V, 125 °C with low passives (our own model bench run there), vctrl stayed 17 and 57 mV above vmid at N = 12 and 16 while G read 0.344 and 0.314 (3.95 and 3.53 MHz), and span_exit stayed clear.
  That excess comes from Icp R at the low passives, which the pump's new reference is meant to remove.
- Below vmid at ss the lower threshold lies 44 to 49 mV under the span's end (above).
- The thresholds were not simulated with mismatch, and the deck is not a bench of the project.
