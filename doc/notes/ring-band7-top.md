# Band 7 with vctrl at vdd at the range crossings

## Symptom

In `make crossings` of 2026-12-21, before the ring, regulator and buffers were doubled, the divider bench's ring run at ss, 1.71 V, 125 °C with low passives (band 7, vctrl at vdd, kick released at 1 ns) did not oscillate: p0 sat at 1.49 V from 2 ns to the end of the run (note "Ring stopped with vctrl at vdd at a crossing").

## On today's design

The divider bench of the range configuration on 0c4d8da (`signoff sim signoff/bervane_range.toml divider --corner C`) ran its ring run at every crossing, and the ring ran in each:

| crossing | ring_mhz (out0) | p0 low / high (V) | divider_margin |
|---|---|---|---|
| ss_cold | 1321.5 | -0.021 / 1.431 | 1.112, met (fmax 1469.1 MHz) |
| ff_hot_low | 1567.7 | -0.002 / 1.496 | not measured (below) |
| ss_hot_low_passives | 1326.4 | -0.013 / 1.611 | 2.0, met (the search's ceiling) |

We copied the bench's ring deck and saved vs and the ring's nodes, with vctrl at vdd and the kick held until 20 ns instead of 1 ns, so that vs reaches its top before the ring is released:

| crossing | vs (V) | p0 and p4 (V) | ring (MHz, on p0, last 10 ns of 50 ns) |
|---|---|---|---|
| ss_cold | 1.332 | -0.021 to 1.431 | 1321.0 |
| ff_hot_low | 1.421 | -0.002 to 1.496 | 1566.0 |
| ss_hot_low_passives | 1.514 | -0.013 to 1.610 | 1326.3 |

The same deck at ss_hot_low_passives with the kick at 1 ns reads 1326.3 MHz with vs at 1.514 V.
Band 7 therefore starts at every vctrl up to vdd at all three crossings, and no highest starting vctrl below vdd exists on this design.
vctrl at vdd is the highest vs that the regulator gives, so lower vctrl was not swept.

The stall of the earlier design was not rerun, so its cause (the highest vs or a latched state) stays unknown.
The ring, the regulator and the buffers were all doubled and resized between the two runs, and no run separates which change removed it.
A start from every node at 0 with vctrl already at vdd was not run, because the bias and the regulator need about a microsecond to come up; the start-up bench covers power-up with vctrl at vmid.

## Divider at ff_hot_low

The divider bench at ff_hot_low stopped with "timestep too small" at 3.55 ns in its run of N = 14 at 3135.5 MHz (twice the ring's 1567.7 MHz, the top of its search), after N = 13, 15 and 16 had divided correctly at that frequency, so the row divider_margin is not measured there.
The same deck with gear integration stopped at 4.19 ns, and with reltol 1e-4 at 0.44 ns ("trouble with node in"), both with "timestep too small".
Copies of the bench's decks divide correctly at N = 14 at 3100 MHz (fb periods of 13.997 to 14.000 clock cycles after 15 ns) and at N = 12 at 3135.5 MHz (11.997 to 12.000), so no run at that crossing showed the divider miscounting up to about 1.98 times the ring's frequency.

At ss_cold the margin is down to 1.112 against 1.1 (1.96 in the crossing run of 2026-12-21, before the ring, regulator and buffers were doubled and resized), and N = 16 is the first to fail, at 1485.5 MHz. The bench clocks the divider through a phase buffer, and which of the two slowed was not run down.
