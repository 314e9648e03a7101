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
Xvb vb vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF; vb moves 17 mV peak to peak in a one-buffer run at tt
* Its duty sets where g sits. At 40 % (the first pair, 14/0.15 and 4/0.35) the
* self-bias lifted g so far that the first stage's pull-up starved at ss and -40 C.
Xin pin in vss vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ low threshold to switch from a low vs
Xip pin in vb vb sky130_fd_pr__pfet_01v8_lvt w=6.6 l=0.35 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ the kit's shortest low-threshold PMOS; 11 to 6.6 puts pin at 48 % duty at tt (39 % at ss, -40 C), with the same gate charge as the first pair
Cwp pin vss 2f $ wire estimate, 20 um met1

* AC COUPLING AND SELF BIAS
* The switch is a transmission gate of low-threshold devices. A lone NMOS switch
* opened on the upper half of g's swing, and the rectified current held g 0.23 V
* above the mean of a at tt, which starved the first stage's PMOS.
Xcc pin g sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 150 fF, passes 0.82 of pin's swing to g; 295 fF gained nothing in delay and settled at half the rate
Xrf a rb vss sky130_fd_pr__res_high_po_0p35 l=45 $ 46 kohm, about 9 ns with the coupling capacitor and g
Xrs rb pdb g vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower half of g's swing; opens the self-bias in power-down
Xrsp rb pd g vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ upper half; at 1 um g still sits 60 to 80 mV above the mean of a at tt (0.12 V at 0.42 um)
Cwg g vss 1f $ wire estimate, 10 um met1

* FIRST STAGE
* The PMOS source sits on the quiet rail, because the self-bias can't follow
* ripple above a few MHz. A trip point that follows it there shifts the rising
* and falling crossings of g in opposite directions. The n-well stays on vdd.
Xn1 a g vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ with Xp1, trip point near mid-rail, where the self-bias puts g
Xp1 a g rail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold: the standard PMOS at ss and -40 C had about 0.15 V of overdrive on the rail, and the delay moved 1.3 ps/mV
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
* With pd high g is held at vdd and both self-bias switches are open, so the first stage
* sits with its PMOS off and a low; b is high and out and tap park low. The input
* stage is off because the regulator discharges vs, and the follower with it.
Xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static logic
Xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static logic
Xgh g pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds g at vdd; its drain adds under 1 fF to g
.ends phase_buffer
