# Loop bench: the model's agreement with the transistor loop

The loop bench compares the model's phase-error trajectory with the transistor loop's over the
first 20 reference cycles after the same step (row model_agreement, at most 20 %). The first
runs scored 19.8 % to 49.6 % at tt. Each fault below was found by comparing the two trajectories
cycle by cycle, and by rerunning the model's step alone on the saved parameters with one input
changed at a time. All runs were `signoff sim signoff/bervane.toml loop --corner tt` on the
schematic.

## What was wrong

- **Detector delay on both inputs.** The model applied the reference input's delay to the fb
  input too, so its static offset and its first pulse were off by the difference of the two
  input buffers. The model now takes pfd_fb_delay and pfd_fb_sens for fb edges. On the same
  transistor run, 19.8 % became 11.7 %.
- **The step the detector saw.** The model's first reference edge was placed exactly 1 ns after
  the first fb edge, but the transistors' reference crosses mid-rail about 50 ps after its
  source starts to rise (100 ps edge, 200 ohm into the detector). The model now takes the
  crossing times measured in the transistor run. On the same run, 11.7 % became 10.2 %.
- **dn left asserted by the operating point.** At tt the DC solution could leave dn high, and
  the clear pulse on the reference let the pump pull vctrl down 3 mV before the first edge
  (run 3: 49.6 %). The detector's latches now start in their reset state by .ic, the clear
  pulse is gone, and the bench fails if up or dn rises before the first fb edge.
- **The preset frequency read too early and on the wrong node.** The prerun timed out0 within
  26 ns of a 1 ns kick. The held ring's crowbar current pulled vs 40 mV down, and the
  AC-coupled phase buffer was still settling, so the ring read 0.15 % low. The kick now ends
  after 10 ps, the prerun lasts 60 ns, and the ring is timed on its own nodes (p0 - p4) from
  40 ns.
- **dn held on in the prerun.** With the reference held low, the first fb edge sets dn and
  nothing ends it. A dn held on for 50 ns moved the ring by 0.04 % (640.64 against 640.88 MHz
  at 1.0031 V). The prerun now holds the pump off (hold), forces vctrl through 10 ohm and
  reads the mean vctrl it ran at. Run 5: 15.6 %.
- **Phase buffer 0 settling in the first cycles.** Buffer 0 clocks the divider, and its
  coupling settles with about 14 ns, so out0 ran up to 0.8 % ahead of the ring over the first
  20 ns and moved fb by about 100 ps that the model does not have. The reference now meets the
  first fb edge and stays aligned for one edge, and the 1 ns step falls on the second edge,
  about 40 ns after the start. The model runs the same aligned edge and step. Run 6: 11.1 %.

## Figures

| run | change | agreement | transistor step |
|---|---|---|---|
| 2 | 20 transistor cycles, old model | 19.8 % | -1050 ps |
| 3 | 1 mV preset tolerance relaxed to 2 mV, 26 ns prerun | 49.6 % | -1002 ps |
| 4 | detector preset, 10 ps kick, ring timed on p0 - p4 | 25.0 % | -1051 ps |
| 5 | pump held off in the prerun | 15.6 % | -1052 ps |
| 6 | one aligned edge before the step | 11.1 % | -1078 ps |

The model's ring is put on the core's measured frequency at the preset (model_offset_mv, 0.60
mV in run 6), because the ring points used for its table read the same band 0.1 % slower
than the whole core does. Trying offsets on the model alone showed how much that term
weighs: with +1.0 mV in place of +0.39 mV, run 4's transistors and model agreed to 2.6 %.
