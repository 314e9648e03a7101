# Start-up bench step control

The start-up bench took 1666 s of CPU at tt and 1543 s at ss in `signoff sim`, and its three cases took about 4250 s at ff, against 10 minutes for a block bench.
Nearly all of it went to the 1 us of running ring in each of the three cases, at about 0.5 s of CPU a nanosecond on the 30 to 50 ps steps that the error control takes there.
The 1.5 us of power-up took about 40 s a case, because the 500 ps step limit held it to 3000 points while the kick holds the ring still.

We now run each case in four spans, and ngspice takes the options of the next span when it resumes at each boundary:

- the power-up, on the normal error control with steps of up to 2 ns (about 850 points at tt);
- the first 20 ns after the kick falls, on the normal error control, while the ring starts;
- the next 930 ns on coarse steps (trtol 50 and device bypass);
- the last 50 ns on the normal error control again, 30 ns for vs to recover and the 20 ns window.

On coarse steps the ring runs up to 15 % slow, and vs sits up to 20 mV away from its fine-step value.
Nothing is measured there but the ring's cycle count in 100 ns segments, which the bench prints as CASE_coarse_mhz for the slowest segment, to show that the ring kept running through the span.
Gear steps are not used there, because with trtol 100 and bypass they stopped the band 7 ring at tt within 20 ns, and trap with the same settings ran it 31 % slow.
Smaller coarse steps cost nearly as much: Newton takes 17 to 21 iterations a point on coarse steps, and the count for each nanosecond of ring stays near 100 in band 7 from trtol 35 to 50.

| corner | case | fine steps (MHz) | new steps (MHz) | change | coarse span, slowest 100 ns (MHz) |
|---|---|---|---|---|---|
| tt | band0 | 411.69 | 411.64 | -0.01 % | 367.7 |
| tt | band7 | 718.84 | 719.02 | +0.03 % | 658.1 |
| tt | latched | 411.73 | 412.01 | +0.07 % | 367.7 |
| ss | band0 | 323.10 | 323.63 | +0.16 % | 290.3 |
| ss | band7 | 564.33 | 565.07 | +0.13 % | 483.9 |
| ss | latched | 323.45 | 323.48 | +0.01 % | 280.6 |
| ff | band0 | 562.80 | 562.53 | -0.05 % | 551.6 |
| ff | band7 | 985.54 | 986.40 | +0.09 % | 958.1 |
| ff | latched | 562.87 | 563.20 | +0.06 % | 551.6 |

The fine-step figures are from `signoff sim signoff/bervane.toml startup` at each corner on the schematic before the change, except the latched case at ff. That run took the cases one at a time, stopped at its 60 minute limit before the latched case ended, and the case was run again alone with the same code.
The new figures are from the new bench's case runs on the header and cells of those runs.
Every figure agrees within 0.2 %, and from one 20 ns window to the next the fine-step runs scatter by 0.05 to 0.3 %.
The fine-step runs show no trend in frequency from 100 ns after the kick to the end at any corner, and vs stays within 0.2 mV at tt and ff.
At ss vctrl still creeps up by 0.6 mV over the microsecond in bands 0 and 7, where pd falls at the start, and vs follows it.

The case runs took 570 s of CPU at tt, 490 s at ss and 2950 s at ff, with a load of 5 to 10 on the 8 cores.
At ff the error control keeps the coarse steps near 60 ps, so the coarse span saves a third there and not two thirds.
The cost that is left appears to follow the ring's cycles rather than the step: every cycle switches the ring, eight buffers, eight samplers and the prescaler, and band 7 at tt took 140 to 150 Newton iterations a cycle on every coarse setting that kept the ring within 10 % of its frequency.
