.subckt phase_buffer vdd vss in out

* AC COUPLING AND SELF BIAS
Xcc in g sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 295 fF, passes 0.9 of the ring swing to g
Xrf a g vss sky130_fd_pr__res_high_po_0p35 l=45 $ 46 kohm, bias settles in about 15 ns
Cwg g vss 1f $ wire estimate, 10 um met1

* FIRST STAGE
* The PMOS source sits on the quiet rail, because the self-bias can't follow
* ripple above a few MHz. A trip point that follows it there shifts the rising
* and falling crossings of g in opposite directions. The n-well stays on vdd.
Xn1 a g vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the first size, for matching
Xp1 a g rail vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ trip point near mid-rail for 50 % duty
Cwa a vss 1f $ wire estimate, 10 um met1

* QUIET RAIL
* Native follower from a filtered gate, 90 to 115 mV under vdd. Above the
* 1.5 MHz gate pole it passes a quarter to a half of the ripple, set by its
* drain conductance at l = 0.5. At l = 0.6 it passes a tenth but sits 0.25 V
* lower, which slows the first stage.
Xf vdd fg rail vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the first size for the doubled first stage and for matching, narrow to stay saturated
Xrfil vdd fg vss sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kohm, gate filter
Xcfil fg vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 520 fF, gate filter
Xdecap rail vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 $ 1 pF, holds the rail within 30 mV on each edge of the doubled first stage
Cwf fg vss 1f $ wire estimate, 10 um met1
Cwr rail vss 2f $ wire estimate, 20 um met1

* FULL SWING
Xn2 b a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out of 1.3 into the output stage, twice the first size for matching
Xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS
Xn3 out b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the sampler, divider input and 15 fF of route
Xp3 out b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three times the NMOS, centres the duty cycle
Cwb b vss 2f $ wire estimate, 20 um met1
.ends phase_buffer
