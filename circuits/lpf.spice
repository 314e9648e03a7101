.subckt lpf vctrl c1 vss

* FILTER VALUES
* R = 7.5 kohm, C1 = 100 pF, C2 = 3.3 pF at tt. Resize here once the ring
* gain is measured: R with l (about 230 ohm per um at w = 1.41 um), C1
* with the unit count m (1.82 pF per 30 um x 30 um unit), C2 with w = l.
XR vctrl c1 vss sky130_fd_pr__res_high_po_1p41 l=31.4 $ R, 7.50 kohm
XC1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55 mult=55 $ C1, 55 units of the largest MIM plate
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57 m=2 mult=2 $ C2, two units of 1.65 pF
.ends lpf
