# Standby current

With pd asserted the bias, regulator and ring are off, and every phase buffer holds its g node at vdd with its self-bias opened, so its first stage sits with the PMOS off and out and tap park low.
Before the buffers had power-down, their self-biased first stages sat at their trip points and the eight drew about 1 mA at tt.

The standby bench (benches/standby.py) puts each block group on its own supply source and solves the operating point with pd = 1 and every input at its reset level (hold, kick and pd high, band 0, icp 1, m4 = 1, a = 0), then runs the reference for 50 cycles.
The reference keeps running in standby because it also clocks the logic.
The samplers are the receiver's load and sit on a supply of their own.
The bench fails unless the two halves of its window agree within 1 % for the whole core and for each group.

| group (uA) | tt | ss | ff |
|---|---|---|---|
| whole core (standby_ua) | 0.905 | 3.57 | 0.856 |
| detector | 0.837 | 0.924 | 0.844 |
| regulator, with the ring and the buffers' input stages | 0.042 | 2.12 | 0.002 |
| phase buffers | 0.023 | 0.418 | 0.007 |
| prescaler, dummies and counters | 0.004 | 0.086 | 0.003 |
| reference held low instead | 0.074 | 2.74 | 0.013 |

At tt and ff nearly all of it is the detector's input buffers switching on the reference.
These figures are from runs of the standby bench on 2026-12-21 made before the buffers' input stage moved onto its native follower; the CI run in the README gives the figures of the design as it stands.

## Drift after power-down

The operating point is the state after a long standby.
Right after pd rises from a running core the prescaler's clock parks low, and its floating nodes (q1b, q2, q3b) drift through mid-rail by leakage.
While they pass mid-rail the gates they drive conduct through both devices.
In a 500 us run at tt after reset (reference held low, outside the bench) the divider drew about 1.4 uA at 20 to 50 us, 38 uA at 150 to 200 us, and 0.85 uA by 400 to 500 us.
At ss it drew 21 uA at 3 to 4 us and settled to 0.07 uA within 20 us.
At ff the drift was not simulated; leakage at -40 °C is far lower, so it should last much longer.
It is on the pending list (standby_divider_drift).
Giving those nodes a level in power-down, or parking the prescaler's clock where its stages are driven, would remove it; neither was tried.

The regulator's current falls roughly as 1/t after pd (about 2.7 uA at 1 to 2 us and 0.18 uA at 20 us at tt) as ib_reg creeps toward vdd, and the pump's the same way.

## No operating point at ff with the second search level

### Symptom

In the CI run of 2026-12-22 on 80d3e0b the standby bench at ff stopped with "no DC operating
point: ngspice fell back to a pseudo-transient". Its second operating point, at gmin 1e-16 S,
failed gmin stepping and source stepping; tt and ss passed.

### Cause

Reruns of that saved deck with one block at a time taken back to its earlier netlist, or one
device removed, converged only with the old bias cell, and then with the search level's mirror
output removed. In power-down the mirror is off and the reference current is zero, so the
diode's node under the seven resistor units was held by nothing but leakage at -40 °C.

### Fix

An NMOS (Xvmpd) holds that node at vss while pd is high, and a PMOS (Xvmoff) holds the
mirror's gate at vdd. The saved deck then converged, and the bench alone on the committed
netlists read 0.98 / 4.70 / 0.87 µA at tt / ss / ff; the hold bench at ss, 1.71 V, -40 °C
read 6.94 mV, as before the change.
