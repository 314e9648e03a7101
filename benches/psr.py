#!/usr/bin/env python3
import math
import resource
import sys

import numpy

from benchlib import spice, wave

TARGETS = (("480", 480e6), ("640", 640e6))
LOW_VCTRL = 0.65        # control range, low end
HEADROOM = 0.4          # control range ends at vdd - HEADROOM
SETTLE = 8e-9
WINDOW = 7e-9
MAX_STEP = 30e-12       # about 50 points a cycle at 640 MHz

# The operating point holds the ring with the kick, drawing about 1.7 mA
# against 1 mA running. The kick is released at once, so that this current
# does not pull vs 40 mV down before the ring starts.
KICK_END = 10e-12
SEARCH_STEPS = 5        # secant runs on vctrl for each target
TOLERANCE = 0.01        # relative frequency error that ends the search
VMID_DRIFT = 1e-3       # V, largest move of vmid over the control range
FIRST_STEP = 0.4        # largest second step of a search that starts from one point
GAIN_GUESS = 1.5        # /V, normalised ring gain assumed for that step from the top of the range
GAIN_MIDDLE = 2.2       # /V, the same from vmid, just under the bands bench's Kn of 2.24 to 2.57 /V
CONDUCTANCE_STEP = 0.03  # vctrl step of the extra run that gives the ring's conductance
NEIGHBOUR = 0.08        # a search point this close in vctrl serves for the conductance instead
BANDS = 8

START, STOP = 100e3, 100e6
RIPPLE = 20e-3
RIPPLE_FREQUENCY = 10e6
RIPPLE_CYCLES = 10
RIPPLE_SETTLE = 3       # cycles before the tone window, 2.5 settle the tone within 0.001 dB
AGREEMENT_DB = 3.0
MASK_CORNER = 3e6
MASK_CAP = -38.0

CAL_LENGTHS = (5.0, 20.0)   # um, res_high_po_5p73 calibration
CAL_SIDE = 20.0             # um, cap_mim_m3_1 calibration
CAL_RAMP = (2e-9, 3e-9)     # 1 V ramp on the calibration capacitor


# MEASUREMENT

def secant(points, target, low, high):
    """Next vctrl from the last two (vctrl, frequency) points, kept inside [low, high]."""
    if len(points) < 2:
        raise wave.MeasurementError("the secant needs two points")
    (v0, f0), (v1, f1) = points[-2], points[-1]
    if f1 == f0 or v1 == v0:
        raise wave.MeasurementError("frequency did not move with vctrl")
    return min(max(v1 + (target - f1) * (v1 - v0) / (f1 - f0), low), high)


def first_step(vctrl, frequency, target, low, high, gain=GAIN_GUESS):
    """Second vctrl of a search, from a guess of the ring's normalised gain."""
    if not gain > 0:
        raise wave.MeasurementError(f"gain guess {gain!r} is not positive")
    if not frequency > 0:
        return high
    step = math.log(target / frequency) / gain
    return min(max(vctrl + min(max(step, -FIRST_STEP), FIRST_STEP), low), high)


def cycle_mean(t, v, current, level, start):
    """Frequency of v, and the mean of current over the whole cycles after start."""
    edges = wave.crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        return 0.0, wave.mean(t, current, start, t[-1])
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    return frequency, wave.mean(t, current, edges[0], edges[-1])


def conductance(first, second):
    """Small-signal conductance of the ring from two (vs, current) operating points."""
    (v0, i0), (v1, i1) = first, second
    if abs(v1 - v0) < 1e-3:
        raise wave.MeasurementError(f"vs moved only {abs(v1 - v0) * 1e3:.3g} mV")
    g = (i1 - i0) / (v1 - v0)
    if not g > 0:
        raise wave.MeasurementError(f"ring conductance {g:.3g} S is not positive")
    return g


def passive_load(vs, current, g, frequency):
    """Resistance, far-end voltage and capacitance of the ring's stand-in load.

    The resistor 1/g ends on a bench source at vs - current/g, so the load draws the
    ring's current with the ring's conductance. The capacitor is half the switched
    capacitance current / (vs f), the ring nodes that hang on vs at any instant.
    """
    if not (vs > 0 and current > 0 and g > 0 and frequency > 0):
        raise wave.MeasurementError("load needs positive vs, current, conductance and frequency")
    return 1 / g, vs - current / g, current / (2 * vs * frequency)


def resistor_size(target, calibration):
    """Length and parallel count of res_high_po_5p73 resistors for the target resistance.

    calibration holds two (length, resistance) points measured at the corner.
    """
    (l0, r0), (l1, r1) = calibration
    if l1 == l0 or r1 <= r0:
        raise wave.MeasurementError("resistor calibration is not increasing")
    slope = (r1 - r0) / (l1 - l0)
    head = r0 - slope * l0
    count = 1
    while (target * count - head) / slope < 2.0:
        count += 1
        if count > 16:
            raise wave.MeasurementError(f"{target:.3g} ohm is below the resistor's range")
    return (target * count - head) / slope, count


def capacitor_side(target, calibration):
    """Side of a square cap_mim_m3_1 for the target, from one (side, capacitance) point."""
    side, value = calibration
    if not (target > 0 and value > 0 and side > 0):
        raise wave.MeasurementError("capacitor calibration or target is not positive")
    return side * math.sqrt(target / value)


def worst(frequency, db, start=START, stop=STOP):
    """Highest dB value from start to stop, and its frequency."""
    frequency = numpy.asarray(frequency, dtype=float)
    db = numpy.asarray(db, dtype=float)
    if frequency.shape != db.shape or frequency.size < 2:
        raise wave.MeasurementError("frequency and dB must be equal arrays")
    if frequency[0] > start * 1.0001 or frequency[-1] < stop * 0.9999:
        raise wave.MeasurementError("sweep does not cover the band")
    inside = (frequency >= start * 0.9999) & (frequency <= stop * 1.0001)
    index = numpy.argmax(db[inside])
    return float(db[inside][index]), float(frequency[inside][index])


def mask(frequency):
    """Planned rejection in dB: -50 to 3 MHz, then rising 20 dB a decade, capped at -38."""
    frequency = numpy.asarray(frequency, dtype=float)
    if numpy.any(frequency <= 0):
        raise wave.MeasurementError("mask needs positive frequencies")
    return numpy.minimum(-50 + 20 * numpy.log10(numpy.maximum(frequency / MASK_CORNER, 1.0)), MASK_CAP)


def mask_margin(frequency, db, start=START, stop=STOP):
    """Smallest distance below the mask from start to stop; negative where db is above it."""
    frequency = numpy.asarray(frequency, dtype=float)
    db = numpy.asarray(db, dtype=float)
    worst(frequency, db, start, stop)
    inside = (frequency >= start * 0.9999) & (frequency <= stop * 1.0001)
    return float(numpy.min(mask(frequency[inside]) - db[inside]))


def highest(values):
    """Name of the highest value in a dict of numbers."""
    if not values:
        raise wave.MeasurementError("nothing to compare")
    return max(values, key=lambda name: values[name])


def lowest(values):
    """Name of the lowest value in a dict of numbers."""
    if not values:
        raise wave.MeasurementError("nothing to compare")
    return min(values, key=lambda name: values[name])


def pole(frequency, gain_db):
    """-3 dB frequency of a low-pass gain, against its first point, on a log scale."""
    frequency = numpy.asarray(frequency, dtype=float)
    drop = numpy.asarray(gain_db, dtype=float) - gain_db[0] + 3.0
    if frequency.shape != drop.shape or frequency.size < 2:
        raise wave.MeasurementError("frequency and gain must be equal arrays")
    below = numpy.nonzero(drop <= 0)[0]
    if below.size == 0 or below[0] == 0:
        raise wave.MeasurementError("gain never falls 3 dB inside the sweep")
    k = below[0]
    share = drop[k - 1] / (drop[k - 1] - drop[k])
    return float(10 ** (math.log10(frequency[k - 1])
                        + share * (math.log10(frequency[k]) - math.log10(frequency[k - 1]))))


def tone(t, v, frequency, cycles):
    """Amplitude of the component of v at frequency, over the last whole cycles."""
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    span = cycles / frequency
    if t.shape != v.shape or t.size < 2 or t[-1] - t[0] < span:
        raise wave.MeasurementError("run is shorter than the cycles asked for")
    grid = numpy.linspace(t[-1] - span, t[-1], 64 * cycles + 1)
    values = numpy.interp(grid, t, v)
    phase = 2 * math.pi * frequency * grid
    weight = numpy.full(grid.size, 1.0)
    weight[0] = weight[-1] = 0.5
    step = grid[1] - grid[0]
    real = 2 * numpy.sum(weight * values * numpy.cos(phase)) * step / span
    imaginary = 2 * numpy.sum(weight * values * numpy.sin(phase)) * step / span
    return math.hypot(real, imaginary)


def db_at(frequency, db, at):
    """dB value at one frequency, interpolated on a log scale."""
    frequency = numpy.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise wave.MeasurementError(f"{at:g} Hz is outside the sweep")
    return float(numpy.interp(math.log10(at), numpy.log10(frequency), db))


# DECKS

def steady(values, drift=VMID_DRIFT):
    """Mean of a level that must not move by more than drift over a sweep."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise wave.MeasurementError("a level needs two finite values or more")
    if numpy.ptp(values) > drift:
        raise wave.MeasurementError(f"the level moves by {numpy.ptp(values) * 1e3:.3g} mV over the sweep")
    return float(numpy.mean(values))


def regulator(env, vctrl, vctrl_ac=0, supply=None):
    """Bias and regulator, placed first so that every deck draws the same mismatch."""
    supply = supply or f"dc {env.vdd}"
    return "\n".join([
        f"vvdd vdd 0 {supply}",
        "xbias vdd 0 pd ib_cp ib_reg vmid bias",
        "xreg vdd 0 pd ib_reg vctrl band0 band1 band2 vs regulator",
        "vcp vdd ib_cp 0",
        f"vvctrl vctrl_src 0 dc {vctrl} ac {vctrl_ac}",
        "rvctrl vctrl_src vctrl 1k"])


def levels(env, band):
    lines = ["vpd pd_src 0 0", "rpd pd_src pd 1k"]
    for bit in range(3):
        lines.append(f"vband{bit} band{bit}_src 0 {env.vdd if band >> bit & 1 else 0}")
        lines.append(f"rband{bit} band{bit}_src band{bit} 1k")
    return "\n".join(lines)


def ring(env):
    """Ring with its phase buffers, fed from vs through a meter. The buffers' sampler and
    divider loads draw from vdd alone and are left out (spice.buffered_phases)."""
    lines = ["vring vs ring_vs 0",
             f"vkick kick_src 0 pwl(0 {env.vdd} {KICK_END} {env.vdd} {KICK_END + 100e-12} 0)",
             "rkick kick_src kick 1k",
             "xring ring_vs 0 band0 band1 band2 kick p0 p1 p2 p3 p4 p5 p6 p7 ring_core",
             spice.buffered_phases()]
    return "\n".join(lines)


def calibration():
    """Kit passives measured at the corner, to size the ring's stand-in load."""
    (l0, l1), side = CAL_LENGTHS, CAL_SIDE
    return "\n".join([
        "vcal0 cal0 0 1",
        f"xcal0 cal0 0 0 sky130_fd_pr__res_high_po_5p73 l={l0}",
        "vcal1 cal1 0 1",
        f"xcal1 cal1 0 0 sky130_fd_pr__res_high_po_5p73 l={l1}",
        f"vcalc calc 0 pwl(0 0 {CAL_RAMP[0]} 0 {CAL_RAMP[1]} 1)",
        f"xcalc calc 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"])


def load(size):
    length, count = size["resistor"]
    return "\n".join([
        *(f"xload{k} vs load 0 sky130_fd_pr__res_high_po_5p73 l={length:.4f}" for k in range(count)),
        f"vload load 0 {size['far_end']:.6f}",
        f"xloadc vs 0 sky130_fd_pr__cap_mim_m3_1 w={size['side']:.3f} l={size['side']:.3f}"])


# RUNS

def bias_vmid(env):
    """vmid of the bias cell over a DC sweep of vctrl across the control range."""
    low, high = LOW_VCTRL, env.vdd - HEADROOM
    body = "\n".join([regulator(env, low), levels(env, 0),
                      f".dc vvctrl {low} {high} {(high - low) / 4:.6f}"])
    data = spice.run(env, "vmid", body, ["v(vmid)"])
    return steady(data["v(vmid)"])


class Ring:
    """Transient operating points of the ring fed by the regulator."""

    def __init__(self, env):
        self.env = env
        self.count = 0
        self.calibration = None
        self.points = {}
        self.offset = 0.0
        self.vmid = None

    def point(self, band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in self.points:
            self.points[key] = self.simulate(band, vctrl)
        return dict(self.points[key])

    def simulate(self, band, vctrl):
        self.count += 1
        stop = SETTLE + WINDOW
        body = "\n".join([
            regulator(self.env, vctrl), levels(self.env, band), ring(self.env), calibration(),
            # Every node gets a 10 Gohm shunt (under 0.2 nA), first put in for the
            # prescaler's floating nodes when this deck carried the buffers' loads, and
            # the deck goes straight to gmin stepping. KLU halves the run time of this deck.
            ".options method=trap noopiter klu rshunt=1e10",
            # vs starts at vctrl plus the last offset seen, so that it settles in SETTLE.
            f".ic v(vs)={vctrl + self.offset:.4f}",
            f".tran 5p {stop} 0 {MAX_STEP}",
            ".save v(p0) v(vs) i(vring) i(vcal0) i(vcal1) i(vcalc)"])
        data = spice.run(self.env, f"point{self.count}", body,
                         ["v(p0)", "v(vs)", "i(vring)", "i(vcal0)", "i(vcal1)", "i(vcalc)"])
        t = data["time"]
        # The ring's own phase is timed, because the AC-coupled buffers take over
        # 10 ns to settle at ss and -40 C.
        vs = wave.mean(t, data["v(vs)"], SETTLE, t[-1])
        frequency, current = cycle_mean(t, data["v(p0)"], data["i(vring)"], vs / 2, SETTLE)
        self.offset = vs - vctrl
        if self.calibration is None:
            resistances = [1 / abs(data[f"i(vcal{k})"][-1]) for k in (0, 1)]
            capacitance = abs(wave.mean(t, data["i(vcalc)"], *CAL_RAMP)) * (CAL_RAMP[1] - CAL_RAMP[0])
            self.calibration = {"resistor": list(zip(CAL_LENGTHS, resistances)),
                                "capacitor": (CAL_SIDE, capacitance)}
        return {"band": band, "vctrl": vctrl, "frequency": frequency, "vs": vs, "current": current}

    def lowest_band(self, target):
        """Slowest band that reaches target inside the control range, and its top point."""
        for band in range(BANDS):
            top = self.point(band, self.env.vdd - HEADROOM)
            if top["frequency"] >= target:
                return band, [top]
        raise wave.MeasurementError(f"no band reaches {target / 1e6:g} MHz")

    def level(self):
        """vmid of the bias cell, simulated once."""
        if self.vmid is None:
            self.vmid = bias_vmid(self.env)
        return self.vmid

    def searched_band(self, target, middle=None):
        """Band that the logic's binary search picks with vctrl at vmid (middle, by default
        the bias cell's)."""
        middle = self.level() if middle is None else middle
        band = 0
        for bit in reversed(range(3)):
            trial = band | 1 << bit
            if self.point(trial, middle)["frequency"] < target:
                band = trial
        return band, [self.point(band, middle)]

    def operating_point(self, target, band, points, gain=GAIN_GUESS):
        """vctrl at which the ring runs at target in band, by secant from points.

        A start that already lies within the tolerance ends the search at once.
        """
        low, high = LOW_VCTRL, self.env.vdd - HEADROOM
        for _ in range(1 + SEARCH_STEPS):
            if abs(points[-1]["frequency"] / target - 1) < TOLERANCE:
                break
            if len(points) < 2:
                vctrl = first_step(points[0]["vctrl"], points[0]["frequency"], target, low, high, gain)
            else:
                vctrl = secant([(p["vctrl"], p["frequency"]) for p in points], target, low, high)
            points.append(self.point(band, vctrl))
        best = points[-1]
        if abs(best["frequency"] / target - 1) >= TOLERANCE:
            raise wave.MeasurementError(f"vctrl search for {target / 1e6:g} MHz did not converge")
        others = [p for p in points[:-1] if 0.005 < abs(p["vctrl"] - best["vctrl"]) <= NEIGHBOUR]
        if others:
            other = min(others, key=lambda p: abs(p["vctrl"] - best["vctrl"]))
        else:
            step = -CONDUCTANCE_STEP if best["vctrl"] + CONDUCTANCE_STEP > high else CONDUCTANCE_STEP
            other = self.point(band, best["vctrl"] + step)
        best["conductance"] = conductance((best["vs"], best["current"]), (other["vs"], other["current"]))
        return best


def size_load(point, calibration):
    resistance, far_end, capacitance = passive_load(point["vs"], point["current"],
                                                    point["conductance"], point["frequency"])
    return {"resistance": resistance, "far_end": far_end, "capacitance": capacitance,
            "resistor": resistor_size(resistance, calibration["resistor"]),
            "side": capacitor_side(capacitance, calibration["capacitor"])}


def rejection(env, name, point, size):
    body = "\n".join([regulator(env, point["vctrl"], supply=f"dc {env.vdd} ac 1"),
                      levels(env, point["band"]), load(size),
                      f".ac dec 40 {START} {STOP}"])
    data = spice.run(env, f"psr{name}", body, ["vdb(vs)"])
    return data["frequency"], data["vdb(vs)"]


def output_pole(env, name, point, size):
    body = "\n".join([regulator(env, point["vctrl"], vctrl_ac=1), levels(env, point["band"]),
                      load(size), f".ac dec 40 {START} {10 * STOP}"])
    data = spice.run(env, f"pole{name}", body, ["vdb(vs)", "vdb(xreg.vg)"])
    return pole(data["frequency"], data["vdb(vs)"] - data["vdb(xreg.vg)"])


def ripple_check(env, point, size):
    """vs/vdd in dB from a sine on vdd, with the same load as the .ac run."""
    stop = (RIPPLE_SETTLE + RIPPLE_CYCLES) / RIPPLE_FREQUENCY
    supply = f"dc {env.vdd} sin({env.vdd} {RIPPLE} {RIPPLE_FREQUENCY})"
    body = "\n".join([regulator(env, point["vctrl"], supply=supply), levels(env, point["band"]),
                      load(size),
                      ".options method=trap reltol=1e-6 vntol=1e-9 abstol=1e-15",
                      f".tran 0.1n {stop} 0 0.25n",
                      ".save v(vs) v(vdd)"])
    data = spice.run(env, "ripple", body, ["v(vs)", "v(vdd)"])
    t = data["time"]
    output = tone(t, data["v(vs)"], RIPPLE_FREQUENCY, RIPPLE_CYCLES)
    supply_amplitude = tone(t, data["v(vdd)"], RIPPLE_FREQUENCY, RIPPLE_CYCLES)
    return 20 * math.log10(output / supply_amplitude)


def main():
    env = spice.Environment()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    rings = Ring(env)
    vmid = rings.level()
    points, sizes, results = {}, {}, {}
    for name, target in TARGETS:
        if name == "480":
            band, start = rings.lowest_band(target)
            points[name] = rings.operating_point(target, band, start)
        else:
            band, start = rings.searched_band(target, vmid)
            points[name] = rings.operating_point(target, band, start, GAIN_MIDDLE)
        sizes[name] = size_load(points[name], rings.calibration)
        frequency, db = rejection(env, name, points[name], sizes[name])
        results[name] = {"sweep": (frequency, db), "worst": worst(frequency, db),
                         "pole": output_pole(env, name, points[name], sizes[name])}

    worst_name = highest({name: result["worst"][0] for name, result in results.items()})
    pole_name = lowest({name: result["pole"] for name, result in results.items()})
    margins = {name: mask_margin(*result["sweep"]) for name, result in results.items()}

    # The transient check uses the heavier ring load, where the pass devices carry most current.
    measured = ripple_check(env, points["640"], sizes["640"])
    expected = db_at(*results["640"]["sweep"], RIPPLE_FREQUENCY)
    if abs(measured - expected) > AGREEMENT_DB:
        raise wave.MeasurementError(f"ripple transient gives {measured:.2f} dB at "
                                    f"{RIPPLE_FREQUENCY / 1e6:g} MHz, .ac gives {expected:.2f} dB")

    spice.figure("worst_db", results[worst_name]["worst"][0])
    spice.figure("worst_mhz", results[worst_name]["worst"][1] / 1e6)
    spice.figure("pole_mhz", results[pole_name]["pole"] / 1e6)
    spice.figure("mask_margin_db", margins[lowest(margins)])
    for name, _ in TARGETS:
        point, size = points[name], sizes[name]
        spice.figure(f"worst_db_{name}", results[name]["worst"][0])
        spice.figure(f"pole_mhz_{name}", results[name]["pole"] / 1e6)
        spice.figure(f"band_{name}", point["band"])
        spice.figure(f"vctrl_{name}", point["vctrl"])
        spice.figure(f"offset_mv_{name}", (point["vs"] - point["vctrl"]) * 1e3)
        spice.figure(f"ring_ma_{name}", point["current"] * 1e3)
        spice.figure(f"ring_ms_{name}", point["conductance"] * 1e3)
        spice.figure(f"load_ohm_{name}", size["resistance"])
        spice.figure(f"load_pf_{name}", size["capacitance"] * 1e12)
    spice.figure("vmid", vmid)
    spice.figure("ripple_db", measured)
    spice.figure("ripple_ac_db", expected)
    spice.figure("ring_runs", rings.count)
    spice.figure("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before)


if __name__ == "__main__":
    sys.exit(main())
