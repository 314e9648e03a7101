# Prescaler at ss and -40 C

The divider bench at ss, 1.71 V and -40 C gave a margin of 1.46 (fmax 1787 MHz against a 1223 MHz ring), the lowest of the corners and crossings that we ran. Above that frequency N = 13 read 16 clock cycles in every fb period. The prescaler periods were 5, 5 and 6 clock cycles instead of 5, 4 and 4, so every prescaler cycle ran one count long.

The cause was the second flip-flop's output q2. It drives three gate pairs (the third flip-flop's modulus gate, the q2b inverter and the output inverter), and with minimum devices its stacked pull-down could not finish in the 274 ps high phase of a 1825 MHz clock at slow and cold. q2 then floated near 0.8 V through the low phase.

We widened that flip-flop's evaluate stack (0.84 um in the output stage, 0.65 um in the stage before it) and its output pull-up to 1.0 um. The other two flip-flops keep minimum devices. With the change the bench gives fmax 1825 MHz and a margin of 1.49 at ss and -40 C. The next step (1844 MHz) fails because buffer 0's output peaks at only 1.18 V there, so the limit now lies in the clock path and not in the prescaler. The clock load rose from 9.2 to 9.9 fF, and the dummy's copies were widened to match (within 0.6 % of the prescaler's clock charge at tt, ss and ff).
