# Divider bench: phase buffer settling

The first divider bench runs on the real ring and phase buffer reported fmax of 2312 MHz at tt and 1873 MHz at ss. Yet every fb period that was measured held exactly N clock cycles. The first fb edge came 30 to 40 clock cycles into the run, so the window held fewer than the periods that are checked, and the step was scored as a failure.

The cause is the phase buffer's self-bias. Above 2 GHz its first inverter swings only about 1 V at the start, and its output reaches full swing only after about 10 ns, because the bias settles with a time constant near 15 ns. The divider is not involved. It counts correctly once the clock reaches it.

We now ignore fb edges in the first 15 ns of every divider run, and the run is lengthened by that time. The source already starts halfway up an edge, so that the coupling capacitor begins at the clock's mean level. With this change the same cells gave 2929 MHz at tt and 2322 MHz at ss. At those limits the failures are real miscounts (N = 13 read 15 to 19 cycles at 3081 MHz at tt), and they come from the clock path at start-up, far above 1.1 times the ring frequency.
