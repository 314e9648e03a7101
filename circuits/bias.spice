.subckt bias vdd vss pd ib_cp ib_reg vmid

* POWER-DOWN INVERTER
Xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static logic
Xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static logic

* CONSTANT-GM CORE
Xn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for mirror accuracy, moderate inversion at 10 uA
Xn2 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units of Xn1 set the gm ratio
Xrset nsrc vss vss sky130_fd_pr__res_high_po_0p35 l=7.36 $ about 7.3 kohm, sets 10 uA at tt
Xp1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for mirror accuracy
Xp2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to Xp1
Cwn ngate vss 5f $ wire estimate, 40 um met1 to the sinks
Cwp pgate vss 3f $ wire estimate, 20 um met1

* START-UP
* The kick node is high only while the core carries no current. Xsn matches
* Xn1, so it sinks about 10 uA against the 1 uA pull-up once the core runs.
Xst pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the PMOS mirror fully on, which lifts ngate
Xsp kick pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
Xsn kick ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to Xn1
Xsd kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the start-up off in power-down

* POWER-DOWN CLAMPS
Xcp pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the PMOS mirror off
Xcn ngate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns every sink off

* OUTPUT SINKS
Xcp0 ib_cp ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of Xn1, 10 uA to the pump
Xrg0 ib_reg ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units of Xn1, 20 uA to the regulator

* MIDSCALE DIVIDER
Xdv dtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance under 1 % of the divider
Xrtop dtop vmid vss sky130_fd_pr__res_high_po_0p35 l=198 $ 9 parts of 20, about 200 kohm
Xrbot vmid vss vss sky130_fd_pr__res_high_po_0p35 l=242 $ 11 parts of 20, vmid = 0.55 vdd
Cwm vmid vss 10f $ wire estimate, 80 um met2 to the pump
.ends bias
