.subckt regulator vdd vss pd ib_reg vctrl band0 band1 band2 vs

* POWER-DOWN INVERTER
Xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static logic
Xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static logic

* BIAS AND CASCODE GATE
* The bias sink pulls ib_reg through Xbd and Xrb, so ib_reg sits a diode drop and
* 0.23 V below vdd and serves as the gate of both cascodes. The sink is a share of vdd
* over units of res_high_po_1p41 in the bias cell, and Xrb is three of the same units,
* so its drop is 6/7 of that share (0.23 V at 1.8 V) at every corner and temperature.
Xbd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt diode, so the cascode gate follows the threshold of Xp2
Xrb0 pb rb1 vss sky130_fd_pr__res_high_po_1p41 l=15.2 $ the bias cell's unit, 3.8 kohm at tt; three keep Xp1 and Xp2 each 60 mV or more in saturation at every corner and crossing
Xrb1 rb1 rb2 vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xrb2 rb2 ib_reg vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xbm nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies the bias for the tail
Xbn nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit of the tail mirror
Xcsc ib_reg vdd sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pF, the cascode gates follow vdd above 3 MHz

* ERROR AMPLIFIER
Xtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ sixteen units for the doubled pass devices, about 470 uA at tt because Xbm runs 1.5 times the bias
Xinr dr vrep tail vss sky130_fd_pr__nfet_01v8_lvt w=144 l=0.5 nf=24 ad=20.88 as=22.62 pd=150.96 ps=163.54 $ low threshold and wide, so the tail keeps some headroom at vctrl = 0.65 V
Xinc dc vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=144 l=0.5 nf=24 ad=20.88 as=22.62 pd=150.96 ps=163.54 $ matched to Xinr
Xlda da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.75 nf=16 ad=17.4 as=19.575 pd=124.64 ps=140.22 $ low threshold, so vg can sit within 0.6 V of vdd; long for gain, which sets the rejection below 3 MHz; wide, so Xldo stays near saturation at 125 C and 1.71 V, where vg is 0.3 V under vdd
Xldo vg da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.75 nf=16 ad=17.4 as=19.575 pd=124.64 ps=140.22 $ matched to Xlda
Xrz vg cz vss sky130_fd_pr__res_high_po_2p85 l=0.6 $ about 210 ohm; with the wide load's mirror pole, 300 ohm left the replica 25 to 34 % of overshoot at ff
Xcc cz vdd sky130_fd_pr__cap_mim_m3_1 w=90 l=90 $ 16 pF to vdd, the pass gates follow vdd at high frequency; twice the first size for phase margin with the wide load
Cwt tail vss 5f $ wire estimate
Cwg vg vss 20f $ wire estimate, 160 um met2 across the pass devices

* INPUT CASCODES
* vg follows vdd through Xcc, and Xinc's gate-drain capacitance carried a 50 mV
* step on vdd into vctrl as a 0.38 mV kick at tt (about 40 fF into C2). Native
* cascodes hold both input drains about 0.25 V under vs, so vdd no longer reaches the
* input gates. Their gate sits 0.27 to 0.37 V under vs: at 0.15 V the cascodes left
* saturation at the 480 MHz point at ss (vctrl 1.16 V) and the rejection there
* fell to -34.5 dB at 100 kHz. Xsg's current is Xbm's copy of the bias, which runs
* 1.5 times the bias at tt because Xbm's drain sits far lower than Xbd's, so this
* drop still moves with the mirror's ratio.
Xkr da gc dr vss sky130_fd_pr__nfet_03v3_nvt w=144 l=0.5 nf=24 ad=20.88 as=22.62 pd=150.96 ps=163.54 $ native, so that its source sits near its gate; as wide as the input devices
Xkc vg gc dc vss sky130_fd_pr__nfet_03v3_nvt w=144 l=0.5 nf=24 ad=20.88 as=22.62 pd=150.96 ps=163.54 $ matched to Xkr
Xrg0 vs rg1 vss sky130_fd_pr__res_high_po_1p41 l=15.2 $ three of the bias cell's units, 0.34 V at one tail unit at tt; two left Xkr in triode at the 480 MHz point at ss_cold and ss_hot_low_passives
Xrg1 rg1 rg2 vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xrg2 rg2 gc vss sky130_fd_pr__res_high_po_1p41 l=15.2
Xsg gc nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit of the tail mirror, 20 uA; off in power-down
Xcg2 gc vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, keeps the cascodes' kick on gc near 1 mV
Cwdc dc vss 5f $ wire estimate
Cwdr dr vss 5f $ wire estimate

* PASS DEVICES
Xp1 x vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3040 l=0.5 nf=152 ad=440.8 as=446.6 pd=3084.08 ps=3124.66 $ 2.8 times its first size, so that the ring at twice its width runs at the current density of the first design
* The cascode wells are tied to their sources so that no junction couples vdd
* to vs. The cascode keeps the ring supply clear of ripple above the loop bandwidth.
Xp2 vs ib_reg x x sky130_fd_pr__pfet_01v8_lvt w=2268 l=0.35 nf=76 ad=328.86 as=337.514 pd=2290.04 ps=2350.304 $ cascode, narrower than Xp1 to keep its capacitance to vs small
Xr1 xr vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=450.4 l=0.5 nf=22 ad=65.308 as=71.245 pd=456.78 ps=498.305 $ Xp1 over 6.75
Xr2 vrep ib_reg xr xr sky130_fd_pr__pfet_01v8_lvt w=336 l=0.35 nf=12 ad=48.72 as=56.84 pd=339.48 ps=396.06 $ Xp2 over 6.75
Xcd vs vss sky130_fd_pr__cap_mim_m3_1 w=148.5 l=148.5 $ 44 pF, twice the capacitance for twice the ring, rejection above 30 MHz
Cwx x vss 280f $ estimate, well of Xp2 and 280 um met2
Cwxr xr vss 30f $ estimate, well of Xr2
Cwr vrep vss 10f $ wire estimate

* POWER-DOWN CLAMPS
Xcg vg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns both pass devices off
Xcn nb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the tail off
Xcs vs pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ discharges the bypass capacitor
Xcr vrep pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges the replica

* BAND DRIVERS ON THE REPLICA SUPPLY
Xbdp0 enb1 band0 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xbdn0 enb1 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xbep0 en1 enb1 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xben0 en1 enb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xbdp1 enb2 band1 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xbdn1 enb2 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xbep1 en2 enb2 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xben1 en2 enb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xbdp2 enb4 band2 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xbdn2 enb4 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xbep2 en4 enb4 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Xben2 en4 enb4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* REPLICA LOAD
* Each leg is a fully-on PMOS and NMOS between switches like the ring's. Its
* current follows the ring's drive current with vs, band and corner, at one
* 6.75th of the ring's current, which is the ratio of the pass devices.
Xqpb rpb vss vrep vrep sky130_fd_pr__pfet_01v8_lvt w=60.8 l=0.35 ad=17.632 as=17.632 pd=122.18 ps=122.18 $ base leg switch
Xlpb rmb vss rpb vrep sky130_fd_pr__pfet_01v8_lvt w=30.4 l=0.7 ad=8.816 as=8.816 pd=61.38 ps=61.38 $ base leg, long to scale the current
Xlnb rmb vrep rnb vss sky130_fd_pr__nfet_01v8_lvt w=15.2 l=0.6 ad=4.408 as=4.408 pd=30.98 ps=30.98 $ base leg, long to scale the current
Xqnb rnb vrep vss vss sky130_fd_pr__nfet_01v8_lvt w=30.4 l=0.15 ad=8.816 as=8.816 pd=61.38 ps=61.38 $ base leg switch
Xqp1 rp1 enb1 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.35 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 1-unit leg switch
Xlp1 rm1 vss rp1 vrep sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.7 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 1-unit leg, long to scale the current
Xln1 rm1 vrep rn1 vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.6 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 1-unit leg, long to scale the current
Xqn1 rn1 en1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 1-unit leg switch
Xqp2 rp2 enb2 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.35 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 2-unit leg switch
Xlp2 rm2 vss rp2 vrep sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.7 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 2-unit leg, long to scale the current
Xln2 rm2 vrep rn2 vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 2-unit leg, long to scale the current
Xqn2 rn2 en2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 2-unit leg switch
Xqp4 rp4 enb4 vrep vrep sky130_fd_pr__pfet_01v8_lvt w=25.6 l=0.35 ad=7.424 as=7.424 pd=51.78 ps=51.78 $ 4-unit leg switch
Xlp4 rm4 vss rp4 vrep sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.7 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 4-unit leg, long to scale the current
Xln4 rm4 vrep rn4 vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.6 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 4-unit leg, long to scale the current
Xqn4 rn4 en4 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ 4-unit leg switch
.ends regulator
