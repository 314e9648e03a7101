# psr bench run time and ring timing

The first version of the psr bench took 210 s of CPU at ss, above the 3 minutes that a mismatch sample may take.
Each ring run spent about 5 s in its operating point, with 1800 Newton iterations of gmin stepping, because the prescaler's dynamic nodes float at DC.
We gave every node a 10 Gohm shunt (under 0.2 nA a node), skipped the first plain Newton attempt, switched the ring decks to KLU, start vs at vctrl plus the last offset seen and shortened each run to 21 ns.
The second vctrl of each search is now taken from an assumed gain of 1.5 /V, which saves one ring run.
A run now takes 104 to 160 s of CPU at tt, depending on the load on the machine, 138 s at ss and 190 s at ff.
At ss and -40 C the search then stopped with a frequency that did not move with vctrl, because the AC-coupled phase buffers need more than 10 ns to settle there and buffer 0 gave only two or three edges in the window.
The bench now times the ring's own phase p0 at half of vs, with the buffers and their loads still in place.
