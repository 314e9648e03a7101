.subckt pfd vdd vss ref fb up upb dn dnb

* INPUT BUFFERS
* Three inversions on each input, so ref_event and fb_event fall on the
* rising edges of ref and fb.
Xrefn1 ref_buf1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ about 3 fF on the off-block source
Xrefp1 ref_buf1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the NMOS for a centred threshold
Xrefn2 ref_buf2 ref_buf1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ squares the slow edge
Xrefp2 ref_buf2 ref_buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ squares the slow edge
Xrefn3 ref_event ref_buf2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ drives one NAND input
Xrefp3 ref_event ref_buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives one NAND input
Xfbn1 fb_buf1 fb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ same as the ref path
Xfbp1 fb_buf1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same as the ref path
Xfbn2 fb_buf2 fb_buf1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ same as the ref path
Xfbp2 fb_buf2 fb_buf1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same as the ref path
Xfbn3 fb_event fb_buf2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ same as the ref path
Xfbp3 fb_event fb_buf2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same as the ref path

* UP LATCH
* up_n = NAND(up_set, up_latch, reset_late), active low
Xusetn1 up_set ref_event up_set_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
Xusetn2 up_set_x up_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
Xusetp1 up_set ref_event vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xusetp2 up_set up_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xulatn1 up_latch up_set up_latch_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
Xulatn2 up_latch_x up_clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
Xulatp1 up_latch up_set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xulatp2 up_latch up_clear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xuclrn1 up_clear up_latch up_clear_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
Xuclrn2 up_clear_x reset_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
Xuclrp1 up_clear up_latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xuclrp2 up_clear reset_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xuoutn1 up_n up_set up_n_x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
Xuoutn2 up_n_x1 up_latch up_n_x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
Xuoutn3 up_n_x2 reset_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
Xuoutp1 up_n up_set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xuoutp2 up_n up_latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xuoutp3 up_n reset_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack

* DN LATCH
* dn_n = NAND(dn_set, dn_latch, reset_late), active low
Xdsetn1 dn_set fb_event dn_set_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
Xdsetn2 dn_set_x dn_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
Xdsetp1 dn_set fb_event vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xdsetp2 dn_set dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xdlatn1 dn_latch dn_set dn_latch_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
Xdlatn2 dn_latch_x dn_clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
Xdlatp1 dn_latch dn_set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xdlatp2 dn_latch dn_clear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xdclrn1 dn_clear dn_latch dn_clear_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
Xdclrn2 dn_clear_x reset_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
Xdclrp1 dn_clear dn_latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xdclrp2 dn_clear reset_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xdoutn1 dn_n dn_set dn_n_x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
Xdoutn2 dn_n_x1 dn_latch dn_n_x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
Xdoutn3 dn_n_x2 reset_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
Xdoutp1 dn_n dn_set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xdoutp2 dn_n dn_latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xdoutp3 dn_n reset_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack

* RESET AND DELAY
* reset_n = NAND(up_set, up_latch, dn_set, dn_latch). The two long-channel
* inverters set the minimum up and dn pulse (about 330 ps at tt, 240 ps at
* ff), over twice the pump's turn-on at every corner.
Xrstn1 reset_n up_set reset_x1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ four in series
Xrstn2 reset_x1 up_latch reset_x2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ four in series
Xrstn3 reset_x2 dn_set reset_x3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ four in series
Xrstn4 reset_x3 dn_latch vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ four in series
Xrstp1 reset_n up_set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xrstp2 reset_n up_latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xrstp3 reset_n dn_set vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xrstp4 reset_n dn_latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ balanced against the stack
Xdlyn1 reset_mid reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel for the reset delay
Xdlyp1 reset_mid reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long channel for the reset delay
Xdlyn2 reset_late reset_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel for the reset delay
Xdlyp2 reset_late reset_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long channel for the reset delay

* OUTPUT DRIVERS
* The main switch gates (upb, dn) must move together, and each bootstrap
* gate (up, dnb) must close as its main switch opens, or the pump delivers
* net charge at zero phase error. The widths are set on the pump's gate
* loads, so recheck the static offset after any change to its switches.
Xupdn1 up_drive up_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ first of two stages, drives the wide upb pair
Xupdp1 up_drive up_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ first of two stages, drives the wide upb pair
Xupbn upb up_drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up switch on together with dn
Xupbp upb up_drive vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ up switch off together with dn
Xuppn up_pass up_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ both up bootstrap gates
Xuppp up_pass up_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ both up bootstrap gates
Xuptn up_pass vdd up vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ pass gate, stands for the second inverter
Xuptp up_pass vss up vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ pass gate, stands for the second inverter
Xdndn1 dn_drive dn_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ same load on dn_n as on up_n
Xdndp1 dn_drive dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ same load on dn_n as on up_n
Xdnbn dnb dn_drive vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ one small bootstrap gate
Xdnbp dnb dn_drive vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ narrow, so dnb rises just after dn falls
Xdnpn dn_pass dn_n vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ dn switch and its bootstrap gate
Xdnpp dn_pass dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ wide, so dn rises with the fall of upb
Xdntn dn_pass vdd dn vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ pass gate, stands for the second inverter
Xdntp dn_pass vss dn vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ pass gate, stands for the second inverter

* WIRE LOADS
Cwreset reset_late vss 2f $ wire estimate, 15 um met1 to both latches
Cwup up vss 3f $ wire estimate, 25 um met1 to the pump
Cwupb upb vss 3f $ wire estimate, 25 um met1 to the pump
Cwdn dn vss 3f $ wire estimate, 25 um met1 to the pump
Cwdnb dnb vss 3f $ wire estimate, 25 um met1 to the pump
.ends pfd
