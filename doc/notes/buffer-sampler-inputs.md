# Sampler data inputs

The first sampler load biased its data inputs from a PMOS diode, a 20 kohm resistor and an NMOS diode in series.
In a ring and buffer run at tt the inputs sat at 0.67 V with 4 mV between them, so the input pair was barely on and both outputs only fell to about 1.7 V while the clock was high.
The sampler never resolved, which made its clock load and supply current unlike those of a working sampler.
We now take the inputs from a res_high_po divider (400, 40 and 400 kohm), which gives 0.93 V and 0.84 V for 2 uA.
With that, outn falls to 0 V within 200 ps of each rising clock edge and outp stays at vdd.
