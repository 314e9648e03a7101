.subckt bervane_core vdd vss ref pd hold kick band0 band1 band2 icp0 icp1 m4 a0 a1 fb vctrl vs
+ out0 out1 out2 out3 out4 out5 out6 out7 span_low span_high

* BIAS AND FILTER PATH
xbias vdd vss pd ib_cp ib_reg vmid bias
xpfd vdd vss ref fb up upb dn dnb pfd
xcp vdd vss up upb dn dnb ib_cp icp0 icp1 hold vmid vctrl c1 cp
xlpf vctrl c1 vss lpf
xregulator vdd vss pd ib_reg vctrl band0 band1 band2 vs regulator

* RING AND PHASES
xring vs vss band0 band1 band2 kick p0 p1 p2 p3 p4 p5 p6 p7 ring_core
xbuffer0 vdd vss vs pd p0 out0 tap0 phase_buffer
xbuffer1 vdd vss vs pd p1 out1 tap1 phase_buffer
xbuffer2 vdd vss vs pd p2 out2 tap2 phase_buffer
xbuffer3 vdd vss vs pd p3 out3 tap3 phase_buffer
xbuffer4 vdd vss vs pd p4 out4 tap4 phase_buffer
xbuffer5 vdd vss vs pd p5 out5 tap5 phase_buffer
xbuffer6 vdd vss vs pd p6 out6 tap6 phase_buffer
xbuffer7 vdd vss vs pd p7 out7 tap7 phase_buffer
xsampler0 vdd vss out0 sampler_load
xsampler1 vdd vss out1 sampler_load
xsampler2 vdd vss out2 sampler_load
xsampler3 vdd vss out3 sampler_load
xsampler4 vdd vss out4 sampler_load
xsampler5 vdd vss out5 sampler_load
xsampler6 vdd vss out6 sampler_load
xsampler7 vdd vss out7 sampler_load

* DIVIDER
xprescaler vdd vss tap0 mc prescaled prescaler
xdummy1 vdd vss tap1 prescaler_dummy
xdummy2 vdd vss tap2 prescaler_dummy
xdummy3 vdd vss tap3 prescaler_dummy
xdummy4 vdd vss tap4 prescaler_dummy
xdummy5 vdd vss tap5 prescaler_dummy
xdummy6 vdd vss tap6 prescaler_dummy
xdummy7 vdd vss tap7 prescaler_dummy
xswallow vdd vss prescaled m4 a0 a1 mc fb swallow

* SPAN MONITOR
xspan vdd vss pd vctrl vmid span_low span_high span_monitor

* WIRE ESTIMATES
Cw_vctrl vctrl vss 15f $ 150 um of met2 from the filter to the regulator
Cw_fb fb vss 20f $ 200 um of met2 from the counters to the detector
Cw_span_low span_low vss 20f $ 200 um of met2 to the logic
Cw_span_high span_high vss 20f
Cw_out0 out0 vss 10f $ 100 um of met2 to the sampler
Cw_out1 out1 vss 10f
Cw_out2 out2 vss 10f
Cw_out3 out3 vss 10f
Cw_out4 out4 vss 10f
Cw_out5 out5 vss 10f
Cw_out6 out6 vss 10f
Cw_out7 out7 vss 10f
Cw_tap0 tap0 vss 4f $ 40 um of met1 to the prescaler
Cw_tap1 tap1 vss 4f $ 40 um to the dummy
Cw_tap2 tap2 vss 4f
Cw_tap3 tap3 vss 4f
Cw_tap4 tap4 vss 4f
Cw_tap5 tap5 vss 4f
Cw_tap6 tap6 vss 4f
Cw_tap7 tap7 vss 4f
.ends bervane_core
