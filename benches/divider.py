#!/usr/bin/env python3
import math
import resource

import numpy

from benchlib import spice, wave

SETTINGS = {12: (0, 0, 0), 13: (0, 1, 0), 14: (0, 0, 1), 15: (0, 1, 1), 16: (1, 0, 0)}  # m4, a0, a1
ORDER = (13, 15, 16, 14, 12)   # order of the runs at one frequency, the first to fail first
LOCK_N = 16
LOCK_HZ = 640e6         # N = 16 from 40 MHz, the bottom of the search
CEILING = 2.0           # top of the search, times the ring frequency
STEPS = 7               # bisection steps
CLOCK_SETTLE = 15e-9    # the phase buffer's self-bias settles in this time
SKIP = 1                # fb periods after that the divider is given to settle
COUNT = 3               # fb periods that must each hold N clock cycles
TOLERANCE = 0.25        # clock cycles
SOURCE_OHM = 200
EDGE_SHARE = 0.25       # each source edge takes a quarter period, like a ring phase
POINTS = 50             # least number of steps in a clock period
FB_ROUTE = 20e-15       # route from the counters to the detector

KICK_END = 1e-9
RING_SETTLE = 50e-9     # covers the phase buffers' start, 25 ns at ss and -40 C
RING_WINDOW = 16e-9
RING_STEP = 12e-12      # about 50 points a cycle at 1.7 GHz
SETTLED = 0.005         # largest relative frequency change between the window's halves


# MEASUREMENT

def cycle_counts(edges, period):
    """Clock cycles between successive fb rising edges."""
    edges = numpy.asarray(edges, dtype=float)
    if not (math.isfinite(period) and period > 0):
        raise wave.MeasurementError(f"period {period!r} is not a positive number")
    if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)):
        raise wave.MeasurementError("edges must be a list of finite times")
    if numpy.any(numpy.diff(edges) <= 0):
        raise wave.MeasurementError("edges must rise")
    return numpy.diff(edges) / period


def divides(edges, period, n, start=0.0, skip=SKIP, count=COUNT):
    """True when count or more fb periods follow start and the first skip, and each holds n clock cycles."""
    if n not in SETTINGS:
        raise wave.MeasurementError(f"N = {n!r} is not a divider setting")
    edges = numpy.asarray(edges, dtype=float)
    cycle_counts(edges, period)
    counts = cycle_counts(edges[edges >= start], period)[skip:]
    if counts.size < count:
        return False
    return bool(numpy.all(numpy.abs(counts - n) < TOLERANCE))


def search(passes, low, high, steps=STEPS):
    """Highest passing frequency found by geometric bisection between low, which passes, and high."""
    if not (0 < low < high):
        raise wave.MeasurementError(f"search range {low!r} to {high!r} is empty")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def settled_frequency(t, v, level, start, stop, least=5):
    """Mean frequency over [start, stop], refused when the two halves of the window disagree."""
    middle = (start + stop) / 2
    halves = [wave.frequency(t, v, level, a, b, least) for a, b in ((start, middle), (middle, stop))]
    if min(halves) <= 0:
        raise wave.MeasurementError(f"fewer than {least} cycles in half of the window")
    if abs(halves[1] - halves[0]) > SETTLED * halves[1]:
        raise wave.MeasurementError(f"frequency still moving: {halves[0]:.6g} then {halves[1]:.6g} Hz")
    return wave.frequency(t, v, level, start, stop, least)


def swing(t, v, start, least=0.2):
    """Lowest and highest level of v after start."""
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    if t.shape != v.shape or not numpy.all(numpy.isfinite(v)):
        raise wave.MeasurementError("time and value must be equal arrays of finite numbers")
    window = v[t >= start]
    if window.size < 2:
        raise wave.MeasurementError("no samples after the start")
    low, high = float(window.min()), float(window.max())
    if high - low < least:
        raise wave.MeasurementError(f"swing {high - low:.3g} V is under {least} V")
    return low, high


def mean_power(t, current, vdd, start, stop):
    """Supply power drawn through a meter source over [start, stop]."""
    value = vdd * wave.mean(t, current, start, stop)
    if not value > 0:
        raise wave.MeasurementError(f"supply power {value:.3g} W is not positive")
    return value


# DECKS

def supplies(env, band, vctrl):
    lines = [f"vvdd vdd 0 {env.vdd}", "vpd pd_src 0 0", "rpd pd_src pd 1k",
             f"vvctrl vctrl_src 0 {vctrl}", "rvctrl vctrl_src vctrl 1k"]
    for bit in range(3):
        lines += [f"vband{bit} band{bit}_src 0 {env.vdd if band >> bit & 1 else 0}",
                  f"rband{bit} band{bit}_src band{bit} 1k"]
    return "\n".join(lines)


def setting(n):
    """Static divider inputs, each tied through 1 kohm to a rail.

    A 0 V source behind the resistor made ngspice stop with "timestep too small"
    on that source's branch current at 3.5 and 4.4 GHz at ff.
    """
    return "\n".join(f"r{name} {name} {'vdd' if bit else 0} 1k"
                     for name, bit in zip(("m4", "a0", "a1"), SETTINGS[n]))


def ring_deck(env):
    """Ring in band 7 with vctrl at vdd, fed by the regulator, with every phase loaded as in the loop."""
    stop = RING_SETTLE + RING_WINDOW
    lines = [supplies(env, 7, env.vdd),
             "xbias vdd 0 pd ib_cp ib_reg vmid bias",
             "vcp vdd ib_cp 0",
             "xreg vdd 0 pd ib_reg vctrl band0 band1 band2 vs regulator",
             f"vkick kick_src 0 pwl(0 {env.vdd} {KICK_END} {env.vdd} {KICK_END + 100e-12} 0)",
             "rkick kick_src kick 1k",
             "xring vs 0 band0 band1 band2 kick p0 p1 p2 p3 p4 p5 p6 p7 ring_core",
             spice.loaded_outputs()]
    lines += ["xswallow vdd 0 prescaled m4 a0 a1 mc fb swallow",
              setting(LOCK_N),
              f"cwfb fb 0 {FB_ROUTE}",
              "rref ref 0 1k",
              "xpfd vdd 0 ref fb up upb dn dnb pfd",
              ".options method=trap",
              f".tran 5p {stop} 0 {RING_STEP}"]
    return "\n".join(lines), stop


def divider_deck(env, n, frequency, low, high):
    """One divider clocked through a phase buffer from a trapezoid source at the ring's levels."""
    period = 1 / frequency
    edge = EDGE_SHARE * period
    width = period / 2 - edge
    # A negative delay starts the source halfway up an edge, so the buffer's
    # coupling capacitor begins at the clock's mean level.
    delay = -edge / 2
    stop = CLOCK_SETTLE + (1.25 + SKIP + COUNT) * max(SETTINGS) * period
    lines = [f"vvdd vdd 0 {env.vdd}",
             "vdiv vdd vdd_div 0",
             f"vsrc src 0 pulse({low:.6f} {high:.6f} {delay:.6e} {edge:.6e} {edge:.6e} {width:.6e} {period:.6e})",
             f"rsrc src in {SOURCE_OHM}",
             # The buffer's input stage runs on the ring's supply, the source's high level.
             f"vbvs bvs 0 {high:.6f}",
             "xbuffer vdd 0 bvs 0 in out0 tap0 phase_buffer",
             "xsampler vdd 0 out0 sampler_load",
             "cwout out0 0 10f",
             "cwtap tap0 0 4f",
             "xprescaler vdd_div 0 tap0 mc prescaled prescaler",
             "xswallow vdd_div 0 prescaled m4 a0 a1 mc fb swallow",
             setting(n),
             f"cwfb fb 0 {FB_ROUTE}",
             "rref ref 0 1k",
             "xpfd vdd 0 ref fb up upb dn dnb pfd",
             ".options method=trap",
             f".tran {period / POINTS:.6e} {stop:.6e} 0 {period / POINTS:.6e}"]
    return "\n".join(lines), stop


# RUNS

def ring(env):
    """Frequency of buffer 0's output, and the levels of ring phase 0."""
    body, stop = ring_deck(env)
    data = spice.run(env, "ring", body, ["v(out0)", "v(p0)"])
    t = data["time"]
    frequency = settled_frequency(t, data["v(out0)"], env.vdd / 2, RING_SETTLE, stop)
    return frequency, swing(t, data["v(p0)"], RING_SETTLE)


class Divider:
    """Divider runs at one corner, each setting and frequency simulated once."""

    def __init__(self, env, levels):
        self.env = env
        self.levels = levels
        self.results = {}

    def run(self, n, frequency):
        """Whether n divides at frequency, and the supply power over the last whole fb periods."""
        key = (n, round(frequency))
        if key not in self.results:
            body, _ = divider_deck(self.env, n, frequency, *self.levels)
            data = spice.run(self.env, f"n{n}_{frequency / 1e6:.1f}mhz", body, ["v(fb)", "i(vdiv)"])
            t = data["time"]
            edges = wave.crossings(t, data["v(fb)"], self.env.vdd / 2, "rise")
            power = None
            if divides(edges, 1 / frequency, n, CLOCK_SETTLE):
                power = mean_power(t, data["i(vdiv)"], self.env.vdd, edges[-1 - COUNT], edges[-1])
            self.results[key] = (power is not None, power)
        return self.results[key]

    def passes(self, n, frequency):
        return self.run(n, frequency)[0]

    def all_pass(self, frequency):
        """Every setting divides at frequency; the runs stop at the first that fails."""
        return all(self.passes(n, frequency) for n in ORDER)


def main():
    env = spice.Environment()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    ring_hz, levels = ring(env)
    spice.figure("ring_mhz", ring_hz / 1e6)
    spice.figure("phase_low_v", levels[0])
    spice.figure("phase_high_v", levels[1])

    divider = Divider(env, levels)
    passed, power = divider.run(LOCK_N, LOCK_HZ)
    if not passed:
        raise wave.MeasurementError(f"N = {LOCK_N} does not divide at {LOCK_HZ / 1e6:g} MHz")
    spice.figure("power_uw", power * 1e6)

    # A divider that still counts at the top of the range ends the search there,
    # which saves the five runs of every passing bisection step. fmax is then a
    # lower bound, and at_ceiling says so.
    ceiling = CEILING * ring_hz
    at_ceiling = divider.all_pass(ceiling)
    if at_ceiling:
        fmax = ceiling
    else:
        fmax = search(divider.all_pass, LOCK_HZ, ceiling)
        # The bottom of the search is only assumed to pass, so check it when nothing above it did.
        if fmax == LOCK_HZ and not divider.all_pass(LOCK_HZ):
            raise wave.MeasurementError(f"not every N divides at {LOCK_HZ / 1e6:g} MHz")
    spice.figure("fmax_mhz", fmax / 1e6)
    spice.figure("margin", fmax / ring_hz)
    spice.figure("at_ceiling", int(at_ceiling))
    spice.figure("divider_runs", len(divider.results))
    spice.figure("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before)


if __name__ == "__main__":
    main()
