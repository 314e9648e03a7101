.subckt prescaler_dummy vdd vss clk

* CLOCK GATES OF THE THREE FLIP-FLOPS
* Exact copies load a phase buffer unlike the prescaler, whose stacked clock
* devices see moving sources. The first-stage copies are resized so that a
* buffer output with the dummy rises and falls within 0.2 ps of one with the
* prescaler and counters at tt, ss and ff.
Xc11 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ wider than the first-stage clock PMOS, sets the falling edge against the rising one
Xc21 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the precharge PMOS
Xc31 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the evaluate NMOS
Xc41 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the output evaluate NMOS
Xc12 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ wider than the first-stage clock PMOS, sets the falling edge against the rising one
Xc22 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the precharge PMOS
Xc32 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ narrower than the evaluate NMOS (1.05 um), whose channel forms only in some cycles
Xc42 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ narrower than the output evaluate NMOS (1.26 um), as Xc32
Xc13 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ wider than the first-stage clock PMOS, sets the falling edge against the rising one
Xc23 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the precharge PMOS
Xc33 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the evaluate NMOS
Xc43 vss clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the output evaluate NMOS
Cwclk clk vss 3f $ wire estimate, same route as the prescaler clock
.ends prescaler_dummy
