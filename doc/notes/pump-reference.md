# Pump reference from a voltage over a copy of R

The pump's reference current is now a fixed share of vdd forced across a resistor built from units of the filter's R, so the loop gain no longer follows the bias core's current.

## Symptom

The bandwidth read 2.54 to 2.71 MHz at tt in the CI run of 2026-12-22, against the customer's design value of 2.0 MHz.
Icp R, which sets the loop gain with the ring's Kn, moved from 71 to 150 mV over the corners and crossings.

## Cause

ib_cp was one unit of the constant-gm core's NMOS mirror.
That current follows the core's res_high_po_0p35 resistor, the devices' mobility and the temperature, while R is a res_high_po_1p41 of its own corner.
The two do not cancel: Icp R rose by a third at 125 C and by a half with low passives at ss, and fell at ss and -40 C.
The filter had been set for a G of about 0.23 from the bias current of the time, and the ring's Kn rose afterwards, which put the typical bandwidth 30 % high.

## Fix

The bias cell builds ib_cp from a voltage:

- vref is vdd / 7, from a divider of seven equal res_high_po_0p35 units (5 uA) behind a PMOS switch that opens in power-down.
- A PMOS-input amplifier, with its tail from the core's PMOS mirror, forces vref onto vr at the top of Rref.
- Rref is seven units of XR in series (res_high_po_1p41, l = 16.85 um, the same width, length and direction as XR).
- An lvt NMOS follower carries the current of Rref straight out of ib_cp, so no mirror sits between Rref and the pump.

The pump gives twice ib_cp at code 1, so Icp R = 2 vref / 7 = 2 vdd / 49, about 73 mV at 1.8 V before the divider switch's drop and the pump's own ratio.
R and Rref share their sheet, heads and temperature coefficient, and the divider's ratio depends on none of them, so Icp R moves with vdd alone.
The follower's drain sits on the pump's diode, which leaves it as low as 0.41 V at ss, 1.71 V and -40 C, and vref was kept near 0.26 V for that reason.
The amplifier has no resting state at zero current: with vr at 0 the feedback device takes the whole tail and lifts the follower's gate.
In power-down the tail is cut by the core's clamp, the divider's switch opens and the follower's gate is pulled to vss.
The standby bench read 0.91, 3.59 and 0.86 uA at tt, ss and ff (the bias cell 0.0008, 0.016 and 0.0002 uA of it) on a first sizing of this circuit with the same power-down devices (a 13-unit divider and Rref of 15.2 um units); it was not run on the final sizes.

XR stays one device.
Split into two units in series, its middle node slowed the detector's near-lock transient in the model bench about a hundredfold (1.2 ns against 64 ns simulated in the same minute), so R and Rref use one unit of XR's full length.

## Reference

The reference was checked in an operating point deck of the bias and the pump at code 1, once with up held on and once with dn held on, at vctrl = 0.95 V, and a filter alone for R.
Icp R is the mean of up and dn times R.

| corner | vdd (V) | Icp R, old bias (mV) | Icp R, new bias (mV) | ib_cp, new bias (uA) |
|---|---|---|---|---|
| tt, 25 C | 1.8 | 96.0 | 72.2 | 8.77 |
| tt, 125 C | 1.8 | 130.7 | 72.9 | 8.29 |
| tt, -40 C | 1.8 | 74.7 | 71.6 | 9.00 |
| ss devices, 25 C | 1.8 | 100.9 | 72.0 | 8.83 |
| ff devices, 25 C | 1.8 | 91.4 | 72.4 | 8.71 |
| tt, high passives | 1.8 | 89.6 | 72.4 | 7.71 |
| tt, low passives | 1.8 | 106.0 | 72.0 | 10.27 |
| tt, 25 C | 1.71 | 93.7 | 68.2 | 8.33 |
| tt, 25 C | 1.89 | 98.2 | 76.1 | 9.21 |
| ss (125 C, high passives) | 1.71 | 124.6 | 69.0 | 6.98 |
| ff (-40 C, low passives) | 1.89 | 79.5 | 75.6 | 10.99 |
| ss, -40 C, high passives | 1.71 | 71.2 | 67.7 | 7.57 |
| ff, 125 C, low passives | 1.71 | 132.9 | 68.5 | 9.16 |
| ss, 125 C, low passives | 1.71 | 150.0 | 68.5 | 9.30 |

At a fixed vdd Icp R stays within 0.9 % of its mean over process, temperature and the passives, and it moves with vdd by -5.5 % and +5.5 %.
ib_cp follows R's corner, so the hold buffer's tail (60 units of it) now has about 210 uA at ss against about 330 uA before.
From pd release with every node at 0 the current reaches 92 % of its value within 200 ns and settles within 400 ns at tt, ss, ff and the three crossings, and a 20 mV step on vdd moves vr without overshoot (the same deck in a transient, Gear integration).

## Filter

The filter was set again from the Kn that the model bench measured with the search level that follows the ring (2.92 to 2.96 /V at tt in bands 3 to 7 with an earlier version of that level, 2.70 to 2.78 /V in bands 2 to 6 with the one in the results below).
The linear loop on the earlier run's parameters gave 2.09 to 2.13 MHz at tt for these values; the run below reads 1.92 to 1.98 MHz.
With the old search level the same bench had measured 2.49 to 2.63 /V, and a first setting for it (Icp R 77 mV, R 3.78 kohm, C2 5.3 pF) read 1.94 to 2.08 MHz at tt but 2.38 to 2.42 MHz with the new level.

| value | before | now |
|---|---|---|
| R | 4.71 kohm (l = 19.25 um) | 4.15 kohm (l = 16.85 um) |
| C1 | 88 units, 160 pF | 88 units, 160 pF |
| C2 | 3 units, 5.3 pF | 2 units, 3.5 pF |
| Icp at code 1, tt | 20.4 uA | 17.4 uA |

The ratio of Rref to R sets Icp R, and R alone sets the damping.
R was made 10 % longer than Icp R needed at 20 uA because the lowest loop gain, at ss with 125 C and low passives, where the loop locks near the top of band 7 at Kn 2.1 /V, had 1.97 dB of peaking with the shorter R.
C2 went to two units for the same reason.
Icp R was kept near 72 mV rather than lower because the bands bench's gain window (G at least 0.14) would otherwise end band 7 below 640 MHz at ss.

## Results

The model bench and the bands bench were run with signoff sim on a copy of the working tree of 2026-12-22, with this change and the search level that follows the ring, without mismatch samples.

| figure | tt | ss | ss, 1.71 V, 125 C, low passives |
|---|---|---|---|
| icp_r_v (V) | 0.0722 | | |
| bands in lock, N = 12 to 16 | 2 to 6 | 7 | 7 |
| Kn over N = 12 to 16 (/V) | 2.70 to 2.78 | 2.10 to 2.68 | 2.11 to 2.68 |
| G | 0.195 to 0.201 | 0.145 to 0.185 | 0.145 to 0.183 |
| bandwidth (MHz) | 1.92 to 1.98 | 1.39 to 1.85 | 1.42 to 1.81 |
| peaking (dB) | 1.25 | 1.23 | 1.84 |
| ripple jitter (ps) | 18.9 | | |
| random jitter (ps) | 6.13 | | |
| lock time (us) | 7.23 | | |

At ss and at ss, 125 C with low passives the bench stopped in its noise budget (the ring's double kicks missed by 6.5 % and 5.7 %), after it had written its loop parameters.
The figures in those columns are the bench's own linear loop on those parameters; the same calculation on the tt run's parameters gives its printed figures exactly.

The bands bench reads band_low 225.9 MHz, band_high 992.4 MHz and band_overlap 92.3 % at tt, and 160.3 MHz, 661.8 MHz and 89.3 % at ss, with Icp 13.8 uA and R 4.97 kohm measured there.
Band 7's usable span ends where Kn falls to 2.04 /V.

The area estimate of the filter shrinks by one C2 unit (942 um2).
