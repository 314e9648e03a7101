* bervane loop on behavioural blocks
* Ideal pump, filter, oscillator and divider around an XSPICE phase detector. Used to
* set Icp, R, C1 and C2 for the loop-gain window before the transistor blocks exist.

.param fref=40e6 n=16 icp=20u r=7.5k c1=100p c2=3.3p kn=1.5 v0=1.0
.param f0={n*fref} shift=1n

* REFERENCE AND PHASE DETECTOR
vref ref 0 pulse(0 1 {shift} 20p 20p {0.5/fref-20p} {1/fref})
aref [ref fb] [dref dfb] adc
.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
aone one_d pull1
.model pull1 d_pullup(load=0)
azero zero_d pull0
.model pull0 d_pulldown(load=0)
aup one_d dref zero_d rst_d dup_d nul1 dff
adn one_d dfb zero_d rst_d ddn_d nul2 dff
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0)
* reset path delay sets the shortest up and dn pulse
arst [dup_d ddn_d] rst_d and
.model and d_and(rise_delay=80p fall_delay=20p)
aout [dup_d ddn_d] [up dn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* PUMP AND FILTER
bpump 0 vctrl i={icp*(v(up)-v(dn))}
rfilter vctrl c1 {r}
cfilter1 c1 0 {c1}
cfilter2 vctrl 0 {c2}

* OSCILLATOR AND DIVIDER
* phase in cycles, fb rises when the phase passes a multiple of n
bphase 0 phase i={f0*(1+kn*(v(vctrl)-v0))*1e-9}
cphase phase 0 1n
bfb fb 0 v={0.5*(1+tanh(40*sin(6.283185307*v(phase)/n)))}
.ic v(vctrl)={v0} v(c1)={v0} v(phase)={-0.001*n}

.tran 10p 2u uic
.options method=trap
.control
set wr_singlescale
set wr_vecnames
foreach k 0.93 1.5 2.0
  alterparam kn=$k
  reset
  run
  wrdata runs/behavioural/kn$k v(ref) v(fb) v(vctrl)
end
.endc
.end
