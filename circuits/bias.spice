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
* Pairs of units of Rref's kind and width at l = 13.2, so about 22 uA at tt; the
* regulator's own drops are units of the same kind, so they hold a fixed share of vref
Xrrg0a vrg vrg1 vss sky130_fd_pr__res_high_po_1p41 l=13.2
Xrrg0b vrg vrg1 vss sky130_fd_pr__res_high_po_1p41 l=13.2
Xrrg1a vrg1 vrg2 vss sky130_fd_pr__res_high_po_1p41 l=13.2
Xrrg1b vrg1 vrg2 vss sky130_fd_pr__res_high_po_1p41 l=13.2
Xrrg2a vrg2 vrg3 vss sky130_fd_pr__res_high_po_1p41 l=13.2
Xrrg2b vrg2 vrg3 vss sky130_fd_pr__res_high_po_1p41 l=13.2
Xrrg3a vrg3 vrg4 vss sky130_fd_pr__res_high_po_1p41 l=13.2
Xrrg3b vrg3 vrg4 vss sky130_fd_pr__res_high_po_1p41 l=13.2
Xrrg4a vrg4 vrg5 vss sky130_fd_pr__res_high_po_1p41 l=13.2
Xrrg4b vrg4 vrg5 vss sky130_fd_pr__res_high_po_1p41 l=13.2
Xrrg5a vrg5 vrg6 vss sky130_fd_pr__res_high_po_1p41 l=13.2
Xrrg5b vrg5 vrg6 vss sky130_fd_pr__res_high_po_1p41 l=13.2
Xrrg6a vrg6 vss vss sky130_fd_pr__res_high_po_1p41 l=13.2
Xrrg6b vrg6 vss vss sky130_fd_pr__res_high_po_1p41 l=13.2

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
* One lvt NMOS diode at the ring's length, in moderate inversion, over a fixed drop.
* Band 0's 300 MHz point moves with process about as a threshold does, but little with
* temperature, because the ring runs near the devices' zero-temperature bias; a diode
* at this density moves the same way (weak inversion fell 0.3 V from -40 to 125 C).
* The current is vref over seven units of Rref, so the drop over Rvs is vref and
* moves with vdd alone. In power-down aout is held low, and this branch is off.
Xfvm vfd aout vvm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ one unit of Xfol, so vvm sits at vr
Xrvm0 vvm vvm1 vss sky130_fd_pr__res_high_po_1p41 l=16.85 $ seven units of Rref, the pump's reference current, 8.8 uA at tt
Xrvm1 vvm1 vvm2 vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xrvm2 vvm2 vvm3 vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xrvm3 vvm3 vvm4 vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xrvm4 vvm4 vvm5 vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xrvm5 vvm5 vvm6 vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xrvm6 vvm6 vss vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xvmd vfd vfd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for mirror accuracy
Xvmo vmid vfd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to Xvmd; 0.7 V of headroom at ss_cold
Xvmoff vfd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the mirror off in power-down, so that no node floats
Xvmpd ldiode pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the diode's node at vss in power-down, where it floated and the standby bench found no operating point at ff
Xrvs0 vmid vs1 vss sky130_fd_pr__res_high_po_1p41 l=16.85 $ seven units of Rref, so the drop is vref (0.257 V at 1.8 V)
Xrvs1 vs1 vs2 vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xrvs2 vs2 vs3 vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xrvs3 vs3 vs4 vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xrvs4 vs4 vs5 vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xrvs5 vs5 vs6 vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xrvs6 vs6 ldiode vss sky130_fd_pr__res_high_po_1p41 l=16.85
Xvd ldiode ldiode vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ the ring's device and length; 0.8 um puts vmid at 0.945 V at ss and 0.837 V at ff, 1.71 V, 125 C, low passives, where band 0 runs above 300 MHz and band 7 locks inside its span
Cwl ldiode vss 2f $ wire estimate
Cwm vmid vss 10f $ wire estimate, 80 um met2 to the pump
.ends bias
