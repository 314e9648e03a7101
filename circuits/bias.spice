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
Xfrg ib_reg aout vrg vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 m=2 mult=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ two units of Xfol near its current density, so vrg sits near vr
* Pairs of units of Rref's kind and width at l = 15.2, so about 20 uA at tt; the
* regulator's own drops are units of the same kind, so they hold a fixed share of vref
Xrrg0a vrg vrg1 vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xrrg0b vrg vrg1 vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xrrg1a vrg1 vrg2 vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xrrg1b vrg1 vrg2 vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xrrg2a vrg2 vrg3 vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xrrg2b vrg2 vrg3 vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xrrg3a vrg3 vrg4 vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xrrg3b vrg3 vrg4 vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xrrg4a vrg4 vrg5 vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xrrg4b vrg4 vrg5 vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xrrg5a vrg5 vrg6 vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xrrg5b vrg5 vrg6 vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xrrg6a vrg6 vss vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xrrg6b vrg6 vss vss sky130_fd_pr__res_high_po_1p41 l=15.2

* PUMP REFERENCE
* ib_cp sinks vref over Rref, and the pump gives twice ib_cp at code 1, so Icp R is
* 2/7 of vref. vref is a fixed share of vdd, so Icp R moves with vdd alone. The
* follower sinks ib_cp straight from the pump's diode, which leaves its drain as low
* as 0.41 V (ss, 1.71 V, -40 C), hence vref near 0.26 V. The loop can't rest at zero
* current: with vr at 0 Xa2 takes the whole tail and lifts aout, and the tail comes from
* the core, which has its own start-up.
Xvsw vtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops 0.5 % of vdd, alike at every corner
Xrd0 vtop vt1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 6 of 7 units above vref, 50.7 kohm each, 5 uA in all
Xrd1 vt1 vt2 vss sky130_fd_pr__res_high_po_0p35 l=50
Xrd2 vt2 vt3 vss sky130_fd_pr__res_high_po_0p35 l=50
Xrd3 vt3 vt4 vss sky130_fd_pr__res_high_po_0p35 l=50
Xrd4 vt4 vt5 vss sky130_fd_pr__res_high_po_0p35 l=50
Xrd5 vt5 vref vss sky130_fd_pr__res_high_po_0p35 l=50
Xrd6 vref vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ 1 of 7 units below, vref = vdd / 7
Xcvref vref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.47 pF, 20 ns with the divider's 43 kohm
Xat atail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of Xp2, 5 uA tail
Xa1 amir vref atail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard threshold, so the tail sits high enough for aout to reach the follower's gate
Xa2 aout vr atail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xa1
Xam1 amir amir vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for a small offset
Xam2 aout amir vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Xam1
Xcout aout vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.47 pF, dominant pole, settles without overshoot at every corner
Xaoff aout pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the follower off in power-down
Xfol ib_cp aout vr vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ lvt in weak inversion, so its gate stays within the amplifier's swing
Xrr0 vr vr1 vss sky130_fd_pr__res_high_po_1p41 l=16.85 $ Rref, 7 units of XR in the filter: same width, length and direction
Xrr1 vr1 vr2 vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xrr2 vr2 vr3 vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xrr3 vr3 vr4 vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xrr4 vr4 vr5 vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xrr5 vr5 vr6 vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xrr6 vr6 vss vss sky130_fd_pr__res_high_po_1p41 l=16.85

* SEARCH LEVEL
* Two lvt NMOS diodes at the ring's length, in weak inversion on 10 uA from the core,
* set vmid. They fall with temperature and with a faster process about as far as the
* ring's usable spans do (near 0.3 V from -40 to 125 C at ss and at ff). The current
* reaches them through two copies of the pump's hold switches with their gates at vdd,
* so vmid stays below what those switches can pass to vctrl in hold. At ss, 1.71 V and
* -40 C the diodes alone give 1.25 V, and hold would stop near 1.0 V.
* In power-down the core's sinks are off, and this branch with them.
Xvsk lgate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of Xn1, 10 uA
Xvdi lgate lgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to Xp1, long for mirror accuracy
Xvo lfeed lgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to Xvdi
Xvc1 lfeed vdd lswitch vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ the hold switches' device and length at minimum width, for the largest drop
Xvc2 lswitch vdd vmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a second in series puts the ceiling near 0.94 V at ss and -40 C, where hold settles within 10 mV
Xvd1 vmid vmid ldiode vss sky130_fd_pr__nfet_01v8_lvt w=49.92 l=0.15 nf=16 ad=8.143 as=8.143 pd=8.34 ps=8.34 $ the ring's device, length and finger width; 16 fingers put vmid near 0.77 V at ff, 1.71 V and 125 C, the middle of the levels whose search stays 50 mV inside the spans there
Xvd2 ldiode ldiode vss vss sky130_fd_pr__nfet_01v8_lvt w=49.92 l=0.15 nf=16 ad=8.143 as=8.143 pd=8.34 ps=8.34 $ matched to Xvd1
Cwl ldiode vss 2f $ wire estimate
Cwm vmid vss 10f $ wire estimate, 80 um met2 to the pump
.ends bias
