.subckt phase_buffer vdd vss vs pd in out tap

* INPUT STAGE
* The ring sees only this inverter, which runs from a copy of vs, so the ring's
* load does not move with vdd. When the ring drove the coupling capacitor, the
* stage behind it loaded the ring with a capacitance that followed its rail: at a
* held vs of 1.0 V at tt a 50 mV step on vdd slowed the ring by 690 ppm 290 ns
* later, still rising. The copy comes from a native follower on vdd, because the
* first stage's gate-drain charge follows its rail and flows through the coupling
* capacitor: fed from vs itself, the eight inverters drew 0.055 uA more from vs per
* mV of vdd, which the regulator's output resistance turned into ripple on vs.
Xvf vdd vs vb vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ native, so vb sits near vs; its gate draws no current from vs
Xvb vb vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF; by charge sharing with the coupling capacitor and g, about 30 mV of droop on each edge (an estimate, not simulated)
Xin pin in vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ low threshold to switch from a low vs; wide, to pull the trip point down to the ring's mid-swing
Xip pin in vb vb sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the kit's shortest low-threshold PMOS; 14 to 4 puts the output duty within 2 % of 50 % at tt, ss and ff
Cwp pin vss 2f $ wire estimate, 20 um met1

* AC COUPLING AND SELF BIAS
Xcc pin g sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 295 fF, passes 0.9 of the input stage's swing to g
Xrf a rb vss sky130_fd_pr__res_high_po_0p35 l=45 $ 46 kohm, bias settles in about 15 ns
Xrs rb pdb g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the self-bias in power-down; a few kohm in series with 46 kohm
Cwg g vss 1f $ wire estimate, 10 um met1

* FIRST STAGE
* The PMOS source sits on the quiet rail, because the self-bias can't follow
* ripple above a few MHz. A trip point that follows it there shifts the rising
* and falling crossings of g in opposite directions. The n-well stays on vdd.
Xn1 a g vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the first size, for matching
Xp1 a g rail vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ trip point near mid-rail for 50 % duty
Cwa a vss 1f $ wire estimate, 10 um met1

* QUIET RAIL
* Native follower from a filtered gate, 90 to 115 mV under vdd. Above the
* 1.5 MHz gate pole it passes a quarter to a half of the ripple, set by its
* drain conductance at l = 0.5. At l = 0.6 it passes a tenth but sits 0.25 V
* lower, which slows the first stage.
Xf vdd fg rail vss sky130_fd_pr__nfet_03v3_nvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the first size for the doubled first stage and for matching, narrow to stay saturated
Xrfil vdd fg vss sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kohm, gate filter
Xcfil fg vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 520 fF, gate filter
Xdecap rail vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 $ 1 pF, holds the rail within 30 mV on each edge of the doubled first stage
Cwf fg vss 1f $ wire estimate, 10 um met1
Cwr rail vss 2f $ wire estimate, 20 um met1

* FULL SWING
Xn2 b a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out of 1.5 into the output stage and the tap, twice the first size for matching
Xp2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS
Xn3 out b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the sampler and 10 fF of route
Xp3 out b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three times the NMOS, centres the duty cycle
Cwb b vss 2f $ wire estimate, 20 um met1

* TAP FOR THE PRESCALER'S CLOCK
* On every buffer, so that the eight phases see one load; buffer 0's clocks the
* prescaler and the others carry its dummies. The sampler's line never sees the
* divider's state.
Xtn tap b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 12 fF of clock gates and route within 30 ps
Xtp tap b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS

* POWER-DOWN
* With pd high g is held at vdd and the self-bias is open, so the first stage
* sits with its PMOS off and a low; b is high and out and tap park low. The input
* stage is off because the regulator discharges vs, and the follower with it.
Xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static logic
Xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static logic
Xgh g pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds g at vdd; its drain adds under 1 fF to g
.ends phase_buffer
