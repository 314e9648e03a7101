# Ring kick strength

The first kick was a 2 um NMOS on p0 and a 4 um PMOS on p4, driven from an inverter on vs.
In the first scratch run (tt, vs = 0.99 V from an ideal source) the PMOS left p4 at 0.27 V, so p0 and p4 were both low when kick fell, and the ring stayed in the latched state (A = B) in every band.
The PMOS gate drive is only vs, against NMOS legs with the same drive, and at vs = 1.4 V even 30 um of PMOS did not hold p4 high in band 0.
We now pull p0 and p1 low with NMOS devices whose gates see the full kick level, and every other phase carries an identical dummy so the eight nodes stay equally loaded.
At 3 um these devices still lost to the band 7 pull-up near the top of the range (p0 at 0.99 V with vs = 1.49 V at tt), so they are 6 um, which holds p0 under 0.17 V at vs = 1.0 V.
With this kick and the final latches the ring started in bands 0 and 7 at tt, ss and ff for every vs from 0.65 V to 1.15 V.
Near the rail the kick still loses in band 7, which is why the bands bench releases kick at vmid and then ramps vctrl to the top of the range.
