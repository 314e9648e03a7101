.subckt phase_buffer vdd vss in out

* AC COUPLING AND SELF BIAS
Xcc in g sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ 40 fF, ten times the first stage's input
Xrf a g vss sky130_fd_pr__res_high_po_0p35 l=600 $ 600 kohm, bias time constant near 15 ns against 1.6 ns periods
Xn1 a g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, biased at its trip point
Xp1 a g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the NMOS for a mid-rail trip point
Cwg g vss 1f $ wire estimate, 10 um met1
Cwa a vss 1f $ wire estimate, 10 um met1

* FULL SWING
Xn2 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out of two
Xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
Xn3 out b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sampler, divider input and 15 fF of route
Xp3 out b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS
Cwb b vss 2f $ wire estimate, 20 um met1
.ends phase_buffer
