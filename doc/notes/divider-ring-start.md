# Divider bench: ring measurement at slow and cold

At ss and -40 C the divider bench stopped in its ring run with "frequency still moving", 1246 MHz in the first half of the window and 1226 MHz in the second. The ring itself swung fully from 3 ns after the kick fell. Buffer 0's output stayed low until about 24 ns, though, and the window opened at 25 ns.

The phase buffer's coupling capacitor is charged to the static ring level at the operating point. Once the ring runs, the mean input differs from that level, and the first inverter sits off its trip point until the 600 kohm self-bias resistor brings it back. That takes longest at slow and cold. The frequency read at buffer 0's output then fell from 1283 MHz at 27 ns to 1223 MHz at 40 ns.

We moved the window to start 50 ns after the kick, which covers the buffer's start at every corner and crossing that we ran. The check that both halves of the window agree within 0.5 % stays in place.
