# psr bench kick and vs settling

A psr run, and so each of its 30 mismatch samples, took 71 to 116 s of CPU at tt in `signoff sim`, depending on the load on the machine, against 90 s for a mismatch sample.
Each of its eight ring runs lasted 21 ns, and the first 14 ns of each went to waiting for vs.

The operating point is solved with the kick holding the ring, and the held ring draws about 1.7 mA where the running ring draws 1.0 mA (tt, band 5, vctrl 0.99 V).
During the 1 ns of kick this pulled vs from 0.982 V to 0.941 V.
vs then came back with the 3.5 ns time constant of the 15 pF bypass capacitor against the ring's 4.3 mS, and was still about 1 mV low in the window from 14 to 21 ns.
We now release the kick 10 ps after the start, so vs starts within a few mV of its running value, and read the window from 8 to 15 ns.
In scratch runs of the bench's decks with the early kick, the window from 8 ns lies within 0.5 mV and 0.06 % in frequency of one from 14 ns at tt and ff, and within 0.8 mV and 0.2 % at ss.

The search for 640 MHz also took a first step when its start, the band's point at vmid, already lay within 1 % of the target, and that step assumed a gain of 1.5 /V where the ring's Kn at vmid is 2.24 to 2.57 /V.
It now ends at once on such a start, and steps from vmid with 2.2 /V.

| corner | worst_db before | after | pole_mhz before | after | band at 640 MHz before | after | ring runs before | after |
|---|---|---|---|---|---|---|---|---|
| tt | -45.98 | -45.07 | 30.94 | 30.68 | 5 | 4 | 8 | 7 |
| ss | -42.03 | -42.15 | 27.48 | 27.88 | 7 | 7 | 8 | 7 |
| ff | -46.46 | -46.79 | 38.97 | 38.68 | 1 | 1 | 8 | 8 |

The figures are from `signoff sim signoff/bervane.toml psr --samples 0` at each corner on the schematic, before and after both changes.
At tt, band 5 at vmid now reads 640.3 MHz where it read 638.4 MHz, so the band search keeps band 4 and the 640 MHz load is sized there, at vctrl 1.022 V.
Band 5 lies within 0.1 % of 640 MHz at vmid, so the band that the search picks at tt turns on the settling of that one run, and the rejection of the two bands differs by 0.9 dB.
Both meet the specification's -35 dB by 9 dB or more.
The pole at ss moved by 1.5 %, because the ring's conductance comes from the difference of two runs, and the old windows were unsettled by different amounts in the two.

The ring runs now hold 18900 Newton iterations at tt where they held 28500, two thirds of the old count.
