#!/usr/bin/env python3
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy

from benchlib import pumprange, spice, wave
from benchlib.wave import MeasurementError

BANDS = range(8)
DELTA = 0.03  # V either side of vmid for the gain
KICK_FALL = 1e-9
RAMP = (2e-9, 4e-9)
LEAST_CYCLES = 3
JOBS = 2

# Settling time, window and largest step for each kind of point. The high end
# starts at vmid and ramps, because the kick can't hold the ring still in band 7
# near the rail. The low end settles slowly, since the ring draws little current
# there, and its long window reads down to 50 MHz.
TIMING = {"low": (50e-9, 80e-9, 250e-12), "mid": (22e-9, 15e-9, 30e-12), "high": (26e-9, 9e-9, 30e-12)}


def ring_frequency(t, v, level, start, stop, least=LEAST_CYCLES):
    """Mean frequency from rising crossings in [start, stop], 0 when the ring has stalled."""
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("time and signal must be equal 1-D arrays")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(v))):
        raise MeasurementError("waveform holds a value that is not a number")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run")
    times = wave.crossings(t, v, level, "rise")
    times = times[(times >= start) & (times <= stop)]
    if times.size < least + 1:
        return 0.0
    return (times.size - 1) / (times[-1] - times[0])


def normalised_gain(v_minus, f_minus, v_plus, f_plus, f_mid):
    """(df/dv)/f in 1/V from two points either side and the frequency between them."""
    values = numpy.array([v_minus, f_minus, v_plus, f_plus, f_mid], dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("gain input is not a number")
    if v_plus <= v_minus:
        raise MeasurementError("the upper point must lie above the lower")
    if min(f_minus, f_plus, f_mid) <= 0:
        raise MeasurementError("frequencies must be positive")
    return (f_plus - f_minus) / (v_plus - v_minus) / f_mid


def overlap_pct(lower, upper):
    """Shared span of two bands as a share of the narrower span, in %.

    Each band is (f_low, f_high), with f_low = 0 where the ring stalls at the
    bottom of the range. Bands that do not meet give a negative share (the gap
    over the narrower span).
    """
    spans = []
    for band in (lower, upper):
        if len(band) != 2 or not numpy.all(numpy.isfinite(band)):
            raise MeasurementError(f"band {band!r} is not a pair of numbers")
        low, high = band
        if not 0 <= low < high:
            raise MeasurementError(f"band {band!r} does not rise with vctrl")
        spans.append(high - low)
    shared = min(lower[1], upper[1]) - max(lower[0], upper[0])
    return 100 * shared / min(spans)


def smallest_overlap(bands):
    """Smallest overlap_pct over adjacent bands, with the pair it belongs to."""
    if len(bands) < 2:
        raise MeasurementError("two bands or more are needed")
    shares = [overlap_pct(bands[i], bands[i + 1]) for i in range(len(bands) - 1)]
    index = int(numpy.argmin(shares))
    return shares[index], index


def coverage(bands):
    """Lowest and highest frequency that any band reaches."""
    if not bands:
        raise MeasurementError("no bands")
    values = numpy.array(bands, dtype=float)
    if values.ndim != 2 or values.shape[1] != 2 or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("bands must be pairs of numbers")
    return float(values.min()), float(values.max())


def deck(vdd, vmid, vctrl, band, kind):
    settle, window, step = TIMING[kind]
    stop = settle + window
    start_level = vmid if kind == "high" else vctrl
    bits = [vdd * ((band >> i) & 1) for i in range(3)]
    lines = [
        "* SUPPLY AND CONTROLS",
        f"Vdd vdd 0 {vdd}",
        "Rpd 0 pd 1k",
        f"Vctrl vctrl_source 0 pwl(0 {start_level} {RAMP[0]} {start_level} {RAMP[1]} {vctrl})",
        "Rctrl vctrl_source vctrl 1k",
        "Cw_vctrl vctrl 0 15f",
        f"Vkick kick_source 0 pwl(0 {vdd} {KICK_FALL} {vdd} {KICK_FALL + 100e-12} 0)",
        "Rkick kick_source kick 1k",
        "Rmc 0 mc 1k",
    ]
    for bit, level in enumerate(bits):
        lines += [f"Vband{bit} band{bit}_source 0 {level}", f"Rband{bit} band{bit}_source band{bit} 1k"]
    lines += [
        "",
        "* BIAS, REGULATOR AND RING",
        "Xbias vdd 0 pd ib_cp ib_reg vmid bias",
        "Xregulator vdd 0 pd ib_reg vctrl band0 band1 band2 vs regulator",
        "Xring vs 0 band0 band1 band2 kick p0 p1 p2 p3 p4 p5 p6 p7 ring_core",
        "",
        "* BUFFERS, SAMPLERS AND DIVIDER INPUTS",
        spice.loaded_outputs(),
    ]
    lines += ["Cw_prescaled prescaled 0 2f", "", ".options klu", f".tran {step} {stop}"]
    return "\n".join(lines), stop - window, stop


def measure(env, vmid, vctrl, band, kind, tag):
    body, start, stop = deck(env.vdd, vmid, vctrl, band, kind)
    data = spice.run(env, f"band{band}_{tag}", body, ["v(out0)", "v(vs)"], core=False)
    t = data["time"]
    stop = wave.written_end(t, stop)
    frequency = ring_frequency(t, data["v(out0)"], env.vdd / 2, start, stop)
    return frequency, wave.mean(t, data["v(vs)"], start, stop)


def main():
    env = spice.Environment()
    low, high = control_range = pumprange.control_range(env)
    vmid = control_range.vmid
    points = {"low": (low, "low"), "minus": (vmid - DELTA, "mid"), "plus": (vmid + DELTA, "mid"),
              "high": (high, "high")}
    jobs = [(band, tag, vctrl, kind) for band in BANDS for tag, (vctrl, kind) in points.items()]
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda job: measure(env, vmid, job[2], job[0], job[3], job[1]), jobs))
    table = {(band, tag): result for (band, tag, _, _), result in zip(jobs, results)}

    spice.figure("vctrl_low", low)
    spice.figure("vctrl_high", high)
    spice.figure("vmid", vmid)
    spans = []
    for band in BANDS:
        f_low, f_high = table[band, "low"][0], table[band, "high"][0]
        spans.append((f_low, f_high))
        spice.figure(f"f_low_b{band}", f_low / 1e6)
        spice.figure(f"f_high_b{band}", f_high / 1e6)
        spice.figure(f"vs_low_b{band}", table[band, "low"][1])
        spice.figure(f"vs_high_b{band}", table[band, "high"][1])

        # The frequency at vmid is the mean of the two gain points. It differs
        # from a run at vmid only by the curvature over 30 mV.
        f_minus, f_plus = table[band, "minus"][0], table[band, "plus"][0]
        f_vmid = (f_minus + f_plus) / 2
        spice.figure(f"f_vmid_b{band}", f_vmid / 1e6)
        spice.figure(f"vs_vmid_b{band}", (table[band, "minus"][1] + table[band, "plus"][1]) / 2)
        spice.figure(f"kn_b{band}", normalised_gain(vmid - DELTA, f_minus, vmid + DELTA, f_plus, f_vmid))

    lowest, highest = coverage(spans)
    overlap, _ = smallest_overlap(spans)
    spice.figure("low_mhz", lowest / 1e6)
    spice.figure("high_mhz", highest / 1e6)
    spice.figure("overlap_pct", overlap)
    spice.figure("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


if __name__ == "__main__":
    main()
