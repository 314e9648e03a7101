.subckt prescaler vdd vss clk mc out

* FIRST FLIP-FLOP
Xc11 u1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ in series with the data pull-up, wider than minimum
Xp11 a1 q2b u1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ series pull-up, wider than minimum
Xp21 a1 q3b u1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ series pull-up, wider than minimum
Xn11 a1 q2b x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xn01 x1 q3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xc21 b1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum
Xn21 b1 a1 y1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xc31 y1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate, minimum
Xp31 q1b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output pull-up, one device against a two-high stack
Xc41 q1b clk z1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output evaluate, minimum
Xn31 z1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Cwa1 a1 vss 0.5f $ wire estimate, 5 um met1
Cwb1 b1 vss 0.5f $ wire estimate, 5 um met1
Cwq1b q1b vss 1f $ wire estimate, 10 um met1 to the next flip-flop

* SECOND FLIP-FLOP
* q2 dips at clock edges where it stays high, until b2 has discharged and cut
* the output stack. The wide out PMOS passes that dip on, so b2 must fall
* quickly (q2 stays above 0.95 V at ss, out below 0.1 V).
Xp12 u2 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ series pull-up, wider than minimum
Xc12 a2 clk u2 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ in series with the data pull-up, wider than minimum
Xn12 a2 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xc22 b2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum
Xn22 b2 a2 y2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ discharges b2 fast, so the output stack conducts only briefly while q2 should stay high
Xc32 y2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ evaluate, wider than Xc42 for the same reason
Xp32 q2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-up, one device against a two-high stack
Xc42 q2 clk z2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ output evaluate, q2 falling starts fb
Xn32 z2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ matched to Xc42
Cwa2 a2 vss 0.5f $ wire estimate, 5 um met1
Cwb2 b2 vss 0.5f $ wire estimate, 5 um met1
Cwq2 q2 vss 1f $ wire estimate, 10 um met1 to the next flip-flop

* THIRD FLIP-FLOP, MODULUS GATE
Xc13 u3 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ in series with the data pull-up, wider than minimum
Xp13 a3 q2 u3 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ series pull-up, wider than minimum
Xp23 a3 mc u3 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ series pull-up, wider than minimum
Xn13 a3 q2 x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xn03 x3 mc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xc23 b3 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum
Xn23 b3 a3 y3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xc33 y3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evaluate, minimum
Xp33 q3b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output pull-up, one device against a two-high stack
Xc43 q3b clk z3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output evaluate, minimum
Xn33 z3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Cwa3 a3 vss 0.5f $ wire estimate, 5 um met1
Cwb3 b3 vss 0.5f $ wire estimate, 5 um met1
Cwq3b q3b vss 1f $ wire estimate, 10 um met1 to the next flip-flop

* FEEDBACK AND OUTPUT INVERTERS
* out rises on the clock edge that samples mc, so the counters have four
* clock periods to settle mc before the next decision. The same edge is the
* fb edge.
Xpi q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ light load, one gate pair
Xni q2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xpo out q2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ the rising edge starts fb, drives the fb gate, the counters' clock and 20 um of wire
Xno out q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the falling edge is not timed
Cwq2b q2b vss 0.5f $ wire estimate, 5 um met1
Cwclk clk vss 3f $ wire estimate, 30 um met1 along the three flip-flops
Cwout out vss 2f $ wire estimate, 20 um met1 to the counters
.ends prescaler
