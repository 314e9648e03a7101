# Start-up at ss and -40 °C

## Symptom

The start-up bench of the range configuration on 0c4d8da (`signoff sim signoff/bervane_range.toml startup --corner C`) reads:

| crossing | band0_mhz | band7_mhz | latched_mhz | latched_before_kick_mhz | ring_startup (≥ 300 MHz) |
|---|---|---|---|---|---|
| ss_cold | 193.49 | 350.60 | 193.96 | 197.62 | 193.49, missed |
| ff_hot_low | 438.64 | 801.12 | 438.57 | 0 | 438.57 |
| ss_hot_low_passives | 312.52 | 565.44 | 312.36 | 294.70 | 312.36 |

The slowest 100 ns of the coarse span read 174.19, 319.36 and 183.87 MHz at ss_cold, so the ring ran through the whole microsecond in every case; it is slow, not stalled.

## Cause

In the ss_cold run band 0 ends with vctrl at 0.9327 V and vs at 0.8855 V (last 20 ns of the case), band 7 with vctrl at 0.9326 V and vs at 0.8911 V.
vmid is still 0.55 vdd from the bias cell's resistor divider (about 0.9405 V at 1.71 V), and vctrl ends 7.8 mV under that.
The regulator then holds vs 41 to 47 mV under vctrl, because at -40 °C the ring draws more than 6.75 times the replica's current at the same supply (the psr bench at the same crossing reads vs 57.5 mV under vctrl at its 480 MHz point).

We ran the regulator, ring and buffers in band 0 at ss_cold with vctrl held (the psr bench's ring deck, 40 ns, frequency of p0 from 27 to 40 ns):

| vctrl (V) | vs (V) | band 0 (MHz) | ring current (mA) |
|---|---|---|---|
| 0.98 | 0.9288 | 246.9 | 1.005 |
| 1.00 | 0.9474 | 271.9 | 1.141 |
| 1.02 | 0.9661 | 296.1 | 1.290 |
| 1.04 | 0.9850 | 320.6 | 1.444 |

Band 0 reaches 300 MHz at vs of about 0.969 V, that is vctrl near 1.023 V with today's offset, so the ring at ss, -40 °C needs about 85 mV more on vs than the fixed vmid gives it.

Raising vmid alone does not recover it within the bench's time. A copy of the band 0 case with the bias divider set to 0.608 vdd (vmid 1.040 V, Xrtop 172.5 µm and Xrbot 267.5 µm) reads 262.89 MHz, with vctrl at 0.9600 V when the kick falls at 1.5 µs and 0.9936 V at 2.5 µs, still rising, and vs at 0.9409 V.
At ss_cold the bias comes up late (vctrl is still at 0 V at 0.2 µs and 0.21 V at 0.5 µs), and the hold path is still creeping toward vmid when the kick falls.

## Proposed fix

- vmid from a replica of the ring's threshold plus a fixed overdrive, as the architecture gives it, set so that vctrl after hold reaches about 1.03 V at ss_cold (vs at least 0.97 V with today's offset).
- A hold precharge that brings vctrl within a few millivolts of that level by the end of POWER (1.5 µs) at ss_cold, where the bias starts late.
- Less offset between vs and vctrl at -40 °C. Taking the 47 mV back alone would give about 250 MHz at today's vmid (from the table), so it helps but does not fix the row by itself.

None of these was made in the circuits. The figures above come from the bench runs named and from copies of their decks.
