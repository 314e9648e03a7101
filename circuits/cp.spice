.subckt cp vdd vss up upb dn dnb ib_cp icp0 icp1 hold vmid vctrl c1

* CONTROL INVERTERS
Xholdn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static level
Xholdp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static level
Xicp0n icp0b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static level
Xicp0p icp0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static level
Xicp1n icp1b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static level
Xicp1p icp1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, static level

* REFERENCE MIRRORS
* The unit is 5 uA. Each diode has series devices that copy the enable and
* switch of the output branch, so the pump current matches the reference at
* code 1 (four units through two switch fingers, two units through one).
Xpref ib_cp ib_cp pref_sw vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units take the 10 uA from bias
Xpref_s pref_sw vss pref_en vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the up switch
Xpref_e pref_en vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ one finger of the up enable
Xpdn nb ib_cp pdn_sw vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, 10 uA into the sink diode
Xpdn_s pdn_sw vss pdn_en vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the up switch
Xpdn_e pdn_en vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ one finger of the up enable
Xnref nb nb nref_sw vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two sink units
Xnref_s nref_sw vdd nref_en vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of the dn switch
Xnref_e nref_en vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the dn enable
Xcpb ib_cp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, keeps the source kick on pb near 5 mV
Xcnb nb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, keeps the source kick on nb near 5 mV

* TRIM GATE LINES
Xtrim0pn ib_cp icp0 pg0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, tens of ps into the leg gate
Xtrim0pp ib_cp icp0b pg0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, tens of ps into the leg gate
Xtrim0po pg0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, parks the leg off
Xtrim1pn ib_cp icp1 pg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, tens of ps into the leg gate
Xtrim1pp ib_cp icp1b pg1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, tens of ps into the leg gate
Xtrim1po pg1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, parks the leg off
Xtrim0nn nb icp0 ng0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, still on at ss and -40 C with nb near 0.9 V
Xtrim0np nb icp0b ng0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, tens of ps into the leg gate
Xtrim0no ng0 icp0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, parks the leg off
Xtrim1nn nb icp1 ng1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, still on at ss and -40 C with nb near 0.9 V
Xtrim1np nb icp1b ng1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, tens of ps into the leg gate
Xtrim1no ng1 icp1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, parks the leg off

* UP SOURCE
Xupen upen hold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=2 mult=2 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ wide, so the drop changes little across trim codes
Xupsw sp upb upen vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the drop changes little across trim codes
Xup vctrl ib_cp sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three units, short for a small gate charge on sp
Xup0 vctrl pg0 sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ icp0 unit
Xup1 vctrl pg1 sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ icp1 units
Xupbn sp upb vbuf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, returns sp to vctrl within 1 ns
Xupbp sp up vbuf vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, conducts from mid-rail up
Xupbf sp up vbuf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short, pulls sp off the rail as upb rises, light on up

* DN SINK
Xdnen dnen holdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the drop changes little across trim codes
Xdnsw sn dn dnen vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, so the drop changes little across trim codes
Xdn vctrl nb sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=3 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three units, short for a small gate charge on sn
Xdn0 vctrl ng0 sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ icp0 unit
Xdn1 vctrl ng1 sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ icp1 units
Xdnbn sn dnb vbuf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, returns sn to vctrl within 1 ns
Xdnbp sn dn vbuf vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, conducts from mid-rail up

* BOOTSTRAP BUFFER
* Unity-gain follower of vctrl. The lvt pair runs in weak inversion so the
* tail keeps about 0.2 V at the bottom of the control range.
Xbtail btail nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two sink units, 10 uA
Xbin bmir vctrl btail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ weak inversion at 5 uA
Xbfb vbuf vbuf btail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matches Xbin
Xbmir bmir bmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain, saturated with vbuf at vdd - 0.3 V
Xbout vbuf bmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xbmir
Xcbuf vbuf vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.47 pF, takes the sp and sn charge with a dip of a few mV

* HOLD BUFFER
* Unity-gain follower of vmid, on only in hold. The tail is 90 sink units. At 60 the
* hold bench showed C1 slewing about 1.2 V/us at ss, 1.71 V, -40 C; 90 should give
* about 1.7 V/us (scaled, not measured).
Xhgn nb hold hgate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static bias switch
Xhgp nb holdb hgate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static bias switch
Xhgoff hgate holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, tail off out of hold
Xhtail htail hgate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=90 mult=90 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 90 sink units, about 400 uA (scaled from the sink unit, not measured), so that C1 reaches the search level at ss, 1.71 V, -40 C by the first count
Xhin hmir vmid htail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ lvt, leaves 0.2 V on the tail, long for gain
Xhfb hout hout htail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ matches Xhin
Xhmir hmir hmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ diode sits near vmid at 150 uA, long for gain
Xhout hout hmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ matches Xhmir
Xhsv hout hold vctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, conducts at mid-rail where a PMOS is off
Xhsc hout hold c1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ lvt, wide for a low resistance into C1
* The NMOS switches alone stop near 1.0 V at ss, 1.71 V and -40 C, under the search
* level there, so an lvt PMOS beside each carries the top of the range.
Xhsvp hout holdb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the kit's shortest lvt PMOS, as wide as Xhsv
Xhscp hout holdb c1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ as wide as Xhsc

* WIRE LOADS
Cwsp sp vss 2f $ wire estimate, 15 um met1
Cwsn sn vss 2f $ wire estimate, 15 um met1
Cwbuf vbuf vss 4f $ wire estimate, 30 um met1 to both bootstrap switches
Cwhout hout vss 10f $ wire estimate, 80 um met2 to the filter
.ends cp
