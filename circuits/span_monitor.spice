.subckt span_monitor vdd vss pd vctrl vmid span_low span_high

* POWER-DOWN INVERTER
Xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIAS
* Ib = (vdd - Vgs) / Rb. Each threshold is Ib times its degeneration resistor, so
* it is set by a ratio of res_high_po lengths and follows vdd and Vgs, not the
* passives' corner.
Xben btop pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down
Xrb btop nb vss sky130_fd_pr__res_high_po_0p35 l=600 $ Ib about 1.8 uA at tt
Xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnbc nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ mirrors off in power-down

* LOW COMPARATOR
* Balanced at vctrl = vmid - Ib Rlow, with Ib through each input device.
Xlt ltail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 2 Ib
Xl1 ld vmid ls vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, room for the tail at ss and -40 C
Xrlow ls ltail vss sky130_fd_pr__res_high_po_0p35 l=19 $ dL, 2.1 mV per um at tt
Xl2 lo vctrl ltail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl3 ld ld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, the standard PMOS needs about 1.1 V at 2 uA
Xl4 lo ld vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl5 lg lo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to Xl3 at Ib, no systematic offset
Xl6 lg nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, Ib
Xlc lo pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second stage high in power-down, output low
Xl7 la lg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so vctrl resting at the threshold adds little current
Xl8 la lg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so vctrl resting at the threshold adds little current
Xl9 lb la vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xl10 lb la vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xl11 span_low lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xl12 span_low lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* HIGH COMPARATOR
* Balanced at vctrl = vmid + Ib Rhigh. vmid drives the diode side in both
* comparators, so the output swing kicks vctrl with its 160 pF and not vmid.
Xht htail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 2 Ib
Xh1 hd vmid htail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, room for the tail at ss and -40 C
Xh2 ho vctrl hs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrhigh hs htail vss sky130_fd_pr__res_high_po_0p35 l=71 $ dH, 2.1 mV per um at tt
Xh3 hd hd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, the standard PMOS needs about 1.1 V at 2 uA
Xh4 ho hd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xh5 hg ho vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to Xh3 at Ib, no systematic offset
Xh6 hg nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, Ib
Xhc ho pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second stage off in power-down
Xhcg hg pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ and its output low
Xh7 hb hg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so vctrl resting at the threshold adds little current
Xh8 hb hg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, so vctrl resting at the threshold adds little current
Xh9 span_high hb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xh10 span_high hb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* WIRE ESTIMATES
Cwb nb vss 5f $ 50 um of met1 to both comparators
.ends span_monitor
