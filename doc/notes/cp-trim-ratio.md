# Pump trim ratio at the high codes

A DC operating point at tt with vctrl at vmid gave up currents of 0.79, 1.00, 1.20 and 1.38 times the code 1 value for codes 0 to 3, where 0.75, 1.0, 1.25 and 1.5 are intended.
The trim legs share one source switch and one hold enable, which were sized to match the reference diode's series devices at code 1 only.
At code 3 the extra 10 uA drops about 12 mV more across them, which takes that much gate drive from every unit.
We doubled the width of the switches, the enables and the diode dummies, which brought the ratios to 0.77, 1.00, 1.22 and 1.43 for up and 0.76, 1.00, 1.23 and 1.46 for dn.
The remaining error is up to 5% at code 3 and is left in place, because a separate switch for each leg would add three more switched nodes to bootstrap.
