# Noise budget: a divider stage faster than the time step

With the divider whose fb edge comes from the prescaler's output, the budget read 4.46 ps rms
for the divider against 0.11 ps before, over its 2 ps share. The budget finds the path of an
edge by walking back from the output to the driver that crossed last before it. The stage
from the prescaler output to fbn takes 16 ps, less than the 20 ps time step, so on the sample
grid the driver crossed after its own output, the walk missed it, and it went on into the
latch nodes sf and mf, which hold and moved only 42 mV. Their slow slope made a large timing
noise.

The walk now looks for a driver's crossing up to the sample after the output's crossing, and
passes over drivers that swing less than a quarter of the output's swing. A unit test builds
both cases on a 20 ps grid.
