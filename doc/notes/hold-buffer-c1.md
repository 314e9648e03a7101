# Hold buffer after the larger C1

With C1 raised from 100 pF to 160 pF the hold bench at ss gave error_mv = 7.8 mV and c1_error_mv = 9.8 mV at the first count, against 2.0 mV before.
The buffer slewed C1 at about 1.1 V/us (180 uA) until 1.0 us and then settled with a time constant of 0.27 us, so the larger capacitor cost about 0.4 us of slewing.
We raised the buffer's tail from 40 to 60 sink units (300 uA), scaled its pair and mirror by 1.5 and widened the switch into C1 from 16 um to 24 um.
The hold bench then gave 1.07 mV at tt, 2.09 mV at ss and 0.20 mV at ff.
At the crossing of slow devices and -40 C the bias gives only 7 uA on ib_cp, so the tail is about 210 uA, and the bench gave 9.6 mV on vctrl and 10.9 mV on c1, which is listed.
The buffer draws nothing outside hold.
