.subckt sampler_load vdd vss clk

* INPUT COMMON MODE
* The data inputs sit 86 mV apart near 0.9 V, so every evaluation resolves
* the same way and none hangs at the metastable point.
Xrt vdd inp vss sky130_fd_pr__res_high_po_0p35 l=400 $ 400 kohm, 2 uA through the divider
Xrd inp inn vss sky130_fd_pr__res_high_po_0p35 l=40 $ sets the input difference
Xrb inn vss vss sky130_fd_pr__res_high_po_0p35 l=400 $ matched to Xrt
Xcp inp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, holds the input against kickback
Xcn inn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ matched to Xcp

* STRONGARM
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resolves the 86 mV input in under 200 ps
Xinp dp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair, matched
Xinn dn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair, matched
Xlnp outn outp dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
Xlnn outp outn dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
Xlpp outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
Xlpn outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
Xrop outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge within the low half period
Xron outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
Xrdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
Xrdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
Cwp outp vss 3f $ wire estimate, SR latch input and 20 um met1
Cwn outn vss 3f $ wire estimate, SR latch input and 20 um met1
Cwc clk vss 2f $ wire estimate, clock spine inside the cell
.ends sampler_load
