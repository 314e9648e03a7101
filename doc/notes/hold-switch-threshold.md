# Slow hold settling through the output switches

With transmission gates (NMOS 4 um, PMOS 8 um) from the hold buffer to vctrl and to c1, the hold bench at tt settled to only -8 mV at 1.0 us, and at 0.5 us c1 lagged the buffer output by about 100 mV.
The PMOS half of each gate is off near mid-rail because the pfet_01v8 threshold is close to 1 V, and the standard NMOS alone measured about 1.3 kohm, which puts a 130 ns time constant on C1.
We replaced both gates with single nfet_01v8_lvt switches, 16 um wide to c1 and 4 um wide to vctrl.
The lag behind the buffer output dropped to a few mV during slewing, and the error at 1.0 us fell to about 3 mV at tt.
