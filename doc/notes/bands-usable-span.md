# Band rows on usable spans

The bands bench used to read every band at the two ends of the pump's control range.
The ring stalls below vs of about 0.5 V, which lies inside that range (0.28 to 1.55 V at tt), so in the CI run of 2026-12-20 low_mhz read 0 and overlap_pct 100 % at every corner, whatever the bands did.
The bench now judges each band on its usable span: the vctrl inside the control range where the ring runs and G = Icp R Kn stays within 0.14 to 0.30.
Icp is the pump current at trim code 1 and R the filter resistor, both measured at the corner.
The window must hold for the up and the dn current alike, so Kn must lie between 0.14 / (R × the smaller current) and 0.30 / (R × the larger one).

## Tuning points

Each point is one short transient of bias, regulator, ring, buffers, samplers and divider loads.

- vs starts at its settled level by .ic. The level comes from the neighbouring points of the band, carried over by the change that another band shows between the same two levels, because the bands share the shape of their curves.
- kick falls at t = 0. Held for 1 ns as before, its crowbar current (1.7 mA at tt) pulled vs about 10 mV below the start, which then took 15 ns to recover.
- The differential ring signal p0 - p4 is timed, not a buffer output, because the AC-coupled buffers take over 10 ns to settle.
- The step is a 50th of the expected period. Three cycles are left out and at least two are timed.
- The per-cycle mean of vs is carried to its settled level along its geometric decay. Where that level would move the frequency by more than 0.1 %, the point runs again from a start that cancels the decay, so that the ring's own first cycle no longer pulls vs away.
- The operating point is seeded from the band's last run. From nothing it took up to 1800 iterations of gmin stepping at ff.
- A band's first point is started from the kick near vmid. Near the rail the kick can't hold band 7 still (1.55 V at tt, 1.6 V at ff), so a point that gives no cycles there is started from a running neighbour's phases instead.

We checked the short points against long runs of the same circuit (kick at 1 ns, no .ic, 37 ns left out and 37 ns timed, 100 steps a cycle).
At ss and 0.8 V the long run's vs was still 2.5 mV low after 37 ns, so it was repeated with 150 ns left out.

| corner | band, vctrl | short point (MHz) | long run, p0 - p4 (MHz) | difference |
|---|---|---|---|---|
| tt | 0, 0.90 V | 325.735 | 325.797 | -0.02 % |
| tt | 7, 0.90 V | 570.939 | 571.922 | -0.17 % |
| tt | 3, 1.00 V | 565.633 | 566.723 | -0.19 % |
| tt | 0, 1.28 V | 726.453 | 727.786 | -0.18 % |
| tt | 7, 1.28 V | 1261.470 | 1264.353 | -0.23 % |
| ss | 0, 0.80 V | 229.109 | 229.549 | -0.19 % |
| ss | 7, 0.80 V | 401.580 | 401.863 | -0.07 % |
| ss | 3, 0.94 V | 431.865 | 432.531 | -0.15 % |
| ss | 0, 1.15 V | 479.606 | 480.343 | -0.15 % |
| ss | 7, 1.15 V | 836.366 | 838.256 | -0.23 % |
| ff | 0, 0.95 V | 447.107 | 447.371 | -0.06 % |
| ff | 7, 0.95 V | 784.840 | 786.115 | -0.16 % |
| ff | 3, 1.04 V | 757.152 | 758.854 | -0.22 % |
| ff | 0, 1.35 V | 1016.016 | 1018.178 | -0.21 % |
| ff | 7, 1.35 V | 1764.137 | 1768.001 | -0.22 % |

About 0.12 % of the difference is the coarser step and the rest is the ring's own settling after the kick, so the short points read low by a nearly constant share, which leaves Kn alone.
Timed at out0 as before, the long runs read up to 0.1 % higher still.
A point costs one run of 5 to 7 s of CPU (tt, ss and ff, with 5 to 8 other jobs on the machine), and a band's first point usually two.

## Spans

Each band is swept at vmid + k × 0.1 V.
After vmid - 0.1, vmid and vmid + 0.1 V, levels are added on each side until Kn at the lowest running point is above the window and Kn at the highest is below it, or the control range ends.
A stalled neighbour is never an end: the interval up to it is split instead.

- Kn at the middle of each interval comes from the cubic of ln f through the four points around it.
- Between the middles 1/Kn is taken as linear, which is exact for f ∝ (vctrl - v0)^a.
- The ends of the window are read off that curve every 0.5 mV, and f at an end comes from the cubic of ln f.

On f = k (vctrl - 0.5 V)^1.25 sampled at 0.1 V with the bench's rules for adding levels, the ends land within 1.3 mV of the exact ones (0.4 % in frequency) at the low end and 0.9 mV at the high end, for any position of the grid.
The short points' error changes by under 0.2 % across a band, which moves Kn by under 0.5 % and an end by under 2 mV, so we take the ends as good to about 3 mV of vctrl and 1 % of frequency.

The stall voltage is bracketed by probes below the band's lowest running point.
A probe is a 120 ns run with a coarse step that only counts cycles, and a ring that can't complete two cycles in it (20 MHz) counts as stalled.
The first probe goes where the curve through the two lowest points falls to 20 MHz, and the bracket ends 25 mV wide, so the printed stall voltage (its middle) is good to about 13 mV.
Just above the stall the ring still runs slowly with full swing (8 MHz at 0.52 V at ff), so the stall voltage is where it drops below 20 MHz rather than where it stops.

## Results

Before, in the CI run of 2026-12-20, the rows read 0 / 1467 MHz / 100 % at tt, 0 / 1133 MHz / 100 % at ss and 0 / 1804 MHz / 100 % at ff.
After, on the schematic, from `signoff sim signoff/bervane.toml bands --corner CORNER --samples 0` alone at each corner, with 3 to 6 other jobs on the 8 cores:

| corner | Icp up / dn (µA) | R (kΩ) | Kn window (/V) | Kn at vmid (/V) | span ends, low / high (V) | stall (V) | low_mhz | high_mhz | overlap_pct | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 20.16 / 20.64 | 4.707 | 1.475 to 3.088 | 2.47 to 2.50 | 0.886 to 0.898 / 1.272 to 1.283 | 0.50 to 0.53 | 321.3 | 1247.4 | 90.9 | 346 |
| ss | 22.00 / 22.24 | 5.631 | 1.130 to 2.396 | 2.18 to 2.21 | 0.891 to 0.897 / 1.356 to 1.422 | 0.41 to 0.44 | 296.0 | 1091.5 | 92.3 | 473 |
| ff | 19.82 / 20.55 | 3.942 | 1.792 to 3.703 | 2.46 to 2.49 | 0.860 to 0.868 / 1.202 to 1.211 | 0.52 to 0.55 | 340.3 | 1404.1 | 92.7 | 664 |

At ss bands 0 to 5 run to the top of the control range (1.422 V) inside the window, and only bands 6 and 7 leave it below.
The lowest frequency always comes from band 0 and the highest from band 7.
The bench takes 40 tuning points at tt and ff and 56 at ss, where the spans are wider, and 16 to 23 stall probes.
Near the stall the slow ring's edges make the buffers and prescaler hard to converge, so a probe at ff costs 15 to 25 s, which is most of the difference between ff and tt.
