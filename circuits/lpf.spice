.subckt lpf vctrl c1 vss

* FILTER VALUES
* R = 4.15 kohm, C1 = 160 pF, C2 = 3.5 pF at tt, set from the ring's measured gain
* (Kn 2.9 /V at tt) and Icp R = 72 mV for a loop gain near 0.21 and a bandwidth near
* 2.1 MHz. R scales with l (about 230 ohm/um at w = 1.41 um, plus 280 ohm of heads),
* C1 and C2 with the unit count m (1.82 pF per 30 um x 30 um unit of C1, 1.77 pF a
* unit of C2).
* The pump's reference resistor in bias is seven units of XR, so a change of XR's
* length must be made there too. XR is kept one device: split into two in series, its
* middle node slowed the detector's transient runs a hundredfold.
XR vctrl c1 vss sky130_fd_pr__res_high_po_1p41 l=16.85 $ R, 4.15 kohm
XC1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=88 mult=88 $ C1, 88 units of the largest MIM plate
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6 m=2 mult=2 $ C2, two units of 1.77 pF
.ends lpf
