.subckt lpf vctrl c1 vss

* FILTER VALUES
* R = 4.7 kohm, C1 = 160 pF, C2 = 5.3 pF at tt, set from the ring's measured gain
* (Kn 2.2 to 2.5 /V) for a loop gain Icp R Kn near 0.23. R scales with l (about
* 245 ohm/um at w = 1.41 um), C1 with the unit count m (1.82 pF per 30 um x 30 um
* unit), C2 with w = l.
XR vctrl c1 vss sky130_fd_pr__res_high_po_1p41 l=19.25 $ R, 4.71 kohm
XC1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=88 mult=88 $ C1, 88 units of the largest MIM plate
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6 m=3 mult=3 $ C2, three units of 1.77 pF
.ends lpf
