.subckt prescaler_dummy vdd vss clk

* CLOCK GATES OF THE THREE FLIP-FLOPS
* With exact copies the dummy drew 5 % more clock charge than the prescaler,
* whose stacked clock devices see moving sources. The first-stage copies are
* narrowed to match.
Xc11 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrower than the first-stage clock PMOS to match the clock charge
Xc21 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the precharge PMOS
Xc31 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the evaluate NMOS
Xc41 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the output evaluate NMOS
Xc12 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrower than the first-stage clock PMOS to match the clock charge
Xc22 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the precharge PMOS
Xc32 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ copy of the evaluate NMOS
Xc42 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the output evaluate NMOS
Xc13 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrower than the first-stage clock PMOS to match the clock charge
Xc23 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the precharge PMOS
Xc33 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the evaluate NMOS
Xc43 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the output evaluate NMOS
Cwclk clk vss 3f $ wire estimate, same route as the prescaler clock
.ends prescaler_dummy
