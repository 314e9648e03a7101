#!/usr/bin/env python3
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

import model as model_bench
from benchlib import characterise, linear, spice, svmodel, tuning, wave

FREF = 40e6
N = 16
TARGET = N * FREF
CYCLES = 80
TAIL = 10
SHIFT = 1.0e-9          # reference delay after an fb edge
AGREEMENT_CYCLES = 20   # reference edges from the step that the agreement takes
ALIGNED = 1             # reference edges in lock before the step
LAST_EDGE = 2e-9        # run time after the last reference edge, for its fb edge
KICK_END = 10e-12       # the held ring's crowbar current pulls vs down, so the kick ends at once
MAX_STEP = 30e-12       # 50 points a cycle at 640 MHz
SEARCH_STEPS = 6
VCTRL_TOLERANCE = 2e-3  # estimated distance from lock when the search stops
GAIN_GUESS = 2.4        # 1/V, d(ln f)/d(vctrl) for the first step from vmid
BRACKET = 0.03          # V, widest pair of ring points around the lock point
PRERUN = 60e-9          # vs creeps for about 40 ns after the kick
PRERUN_WINDOW = 20e-9
START_RUN = 30e-9       # the first fb edge falls within one reference period
EDGE_MATCH = 10e-12     # the transistor run's first fb edge against the start run's
FITTED_TOLERANCE = 1e-3  # V; the step after the last run lands well inside the 2 mV preset
# The fitted ring is counted in phase and has no 640 MHz waveform, so the truncation error
# (trtol = 1) sets the settling run's step. At tt this tracked a run at 50 ps, trtol = 1 and
# reltol = 1e-4 within 3.4 ps over 80 cycles, where a fixed 30 ps step at trtol = 7 was
# 6.0 ps off, and took a quarter of its CPU.
SETTLING_STEP = 250e-12
BANDS = 3               # band bits
ICP_CODE = 1            # trim code after reset
RIPPLE = 20e-3          # V of ripple on vdd in the ripple run
RIPPLE_SETTLE = 1       # ripple periods before the window
RIPPLE_PERIODS = 1      # fewest whole ripple periods in the window
RIPPLE_LOW = 0.5        # share of the loop bandwidth where the ripple frequency search starts


# SOURCES

def levels(vdd, band, hold=0, icp=ICP_CODE, m4=1, a=0, kick=True):
    """Preset logic levels, each through 1 kohm."""
    values = {"pd": 0, "hold": hold, "band0": band & 1, "band1": band >> 1 & 1,
              "band2": band >> 2 & 1, "icp0": icp & 1, "icp1": icp >> 1 & 1,
              "m4": m4, "a0": a & 1, "a1": a >> 1 & 1}
    lines = []
    for name, value in values.items():
        lines.append(f"v{name} {name}_src 0 {value * vdd}")
        lines.append(f"r{name} {name}_src {name} 1k")
    if kick:
        lines.append(f"vkick kick_src 0 pwl(0 {vdd} {KICK_END} {vdd} {KICK_END + 100e-12} 0)")
        lines.append("rkick kick_src kick 1k")
    return "\n".join(lines)


def reference(vdd, starts=None, edge=100e-12):
    """Reference clock through 200 ohm with 100 ps edges, its rising edges starting at the
    given times and each high for half a reference period, or held low."""
    lines = ["rref ref_src ref 200"]
    if starts is None:
        lines.append("vref ref_src 0 0")
        return "\n".join(lines)
    points = ["0 0"]
    for start in starts:
        high = start + 0.5 / FREF
        points += [f"{start:.9e} 0", f"{start + edge:.9e} {vdd}", f"{high:.9e} {vdd}",
                   f"{high + edge:.9e} 0"]
    lines.append("vref ref_src 0 pwl(" + " ".join(points) + ")")
    return "\n".join(lines)


def reference_starts(first, edges, aligned=ALIGNED, shift=SHIFT):
    """Rising edges that start with first fb edge for aligned edges, then come shift later."""
    return [first + k / FREF + (shift if k >= aligned else 0.0) for k in range(edges)]


def core(vdd, ripple=None):
    """The whole core on vdd, with a sine of RIPPLE on it at the given frequency from t = 0."""
    supply = f"{vdd}" if ripple is None else f"dc {vdd} sin({vdd} {RIPPLE} {ripple:.6e} 0 0 0)"
    return "\n".join([
        f"vvdd vdd 0 {supply}",
        "xcore vdd 0 ref pd hold kick band0 band1 band2 icp0 icp1 m4 a0 a1 fb vctrl vs "
        "out0 out1 out2 out3 out4 out5 out6 out7 span_low span_high bervane_core"])


def transient(stop):
    # KLU gave the whole core's waveforms to 1e-12 V over 40 ns at tt in 36 % less CPU
    return f".tran 5p {stop} 0 {MAX_STEP}\n.options method=trap klu"


# PRESET ON TRANSISTORS

def search_band(sweep, vmid):
    """Binary search over band at vmid, as the logic does it: a bit is kept while the ring is
    slower than the target. Returns the band and every point run."""
    band, points = 0, []
    for bit in reversed(range(BANDS)):
        trial = band | 1 << bit
        point = sweep.points([(trial, vmid)])[0]
        points.append(point)
        if point["frequency"] < TARGET:
            band = trial
    return band, points


def bracket(sweep, band, points, gain=GAIN_GUESS):
    """Ring points in band until two of them, BRACKET apart or less, hold the target between
    them. points holds the points so far, at least one of them running in band."""
    for _ in range(SEARCH_STEPS):
        mine = sorted((p for p in points if p["band"] == band and p["frequency"] > 0),
                      key=lambda p: p["vctrl"])
        if not mine:
            raise wave.MeasurementError(f"the ring does not run in band {band}")
        below = [p for p in mine if p["frequency"] < TARGET]
        above = [p for p in mine if p["frequency"] >= TARGET]
        if below and above:
            low, high = below[-1], above[0]
            if high["vctrl"] - low["vctrl"] <= BRACKET + 1e-9:
                return points
            guess = secant([(low["vctrl"], low["frequency"]), (high["vctrl"], high["frequency"])],
                           TARGET)
        else:
            nearest = min(mine, key=lambda p: abs(math.log(p["frequency"] / TARGET)))
            guess = nearest["vctrl"] + math.log(TARGET / nearest["frequency"]) / gain
        points += sweep.points([(band, round(guess - BRACKET / 2, 4)),
                                (band, round(guess + BRACKET / 2, 4))])
    raise wave.MeasurementError(f"no bracket of {TARGET / 1e6:g} MHz in band {band}")


def core_frequency(env, band, vctrl, vs):
    """Settled ring frequency and the mean vctrl it ran at, from the whole core with the
    reference held low and vctrl held by the bench.

    vctrl is held because the first fb edge sets dn, and no reference edge ends it. The pump
    is also held off (hold), because a dn held on for tens of nanoseconds moves the ring by
    0.04 % at tt, where in lock it conducts only for the reset overlap. The ring is timed on
    its own nodes, because the AC-coupled buffers are still settling.
    """
    body = "\n".join([loop_deck(env, band, vctrl, vs, None, PRERUN, hold=1),
                      f"vctrl_force vctrl_src 0 {vctrl}", "rctrl_force vctrl_src vctrl 10"])
    data = spice.run(env, f"prerun{vctrl * 1e3:.1f}mv", body,
                     ["v(fb)", "v(xcore.p0)", "v(xcore.p4)", "v(xcore.up)", "v(xcore.dn)",
                      "v(vctrl)"])
    time = data["time"]
    wave.written_end(time, PRERUN)
    idle_until_fb(data, env.vdd, "prerun")
    start = PRERUN - PRERUN_WINDOW
    frequency = wave.frequency(time, data["v(xcore.p0)"] - data["v(xcore.p4)"], 0.0, start=start)
    return frequency, wave.mean(time, data["v(vctrl)"], start, PRERUN)


def start_edge(env, band, vctrl, vs):
    """First fb edge of the transistor run, from its own deck with the reference held low.

    The divider starts from whatever state the operating point leaves in its dynamic
    latches, and the prerun's held vctrl and pump were enough to start it four ring cycles
    apart from the transistor run at tt. Up to the first reference edge this run is the
    transistor run, so its first fb edge falls at the same time.
    """
    data = spice.run(env, "start", loop_deck(env, band, vctrl, vs, None, START_RUN),
                     ["v(fb)", "v(xcore.up)", "v(xcore.dn)"])
    wave.written_end(data["time"], START_RUN)
    return idle_until_fb(data, env.vdd, "start run")


def idle_until_fb(data, vdd, run):
    """First fb edge of a run, which fails unless the detector idles until it."""
    time = data["time"]
    edges = wave.crossings(time, data["v(fb)"], vdd / 2)
    if edges.size == 0:
        raise wave.MeasurementError(f"no fb edge in the {run}")
    idle_detector(time, data["v(xcore.up)"], data["v(xcore.dn)"], edges[0], vdd)
    return edges[0]


def preset(env, band, lock):
    """vctrl within VCTRL_TOLERANCE of the whole core's lock point, by secant steps from the
    ring points' estimate. Returns vctrl and every (vctrl, frequency) that the core ran at,
    the last at the preset."""
    vctrl, runs = lock["vctrl"], []
    for _ in range(SEARCH_STEPS):
        frequency, held = core_frequency(env, band, vctrl, lock["vs"])
        runs.append((held, frequency))
        if frequency <= 0:
            raise wave.MeasurementError(f"the core's ring stopped at vctrl = {vctrl:.4f} V")
        slope = secant_slope(runs) if len(runs) >= 2 else lock["kvco"]
        error = (TARGET - frequency) / slope
        if abs(error) < VCTRL_TOLERANCE:
            return vctrl, runs
        vctrl += error
    raise wave.MeasurementError(f"core preset did not converge: {runs}")


def secant(points, target):
    """Next control value from the last two (control, frequency) points."""
    (v0, f0), (v1, f1) = points[-2], points[-1]
    if f1 == f0:
        raise wave.MeasurementError("frequency did not move with vctrl")
    return v1 + (target - f1) * (v1 - v0) / (f1 - f0)


def secant_slope(points):
    (v0, f0), (v1, f1) = points[-2], points[-1]
    if v1 == v0 or f1 == f0:
        raise wave.MeasurementError("frequency did not move with vctrl")
    return (f1 - f0) / (v1 - v0)


# RING FIT

def fit_ring(frequency_points, current_points):
    """Straight lines of frequency and of current against vs, from (vs, value) points."""
    lines = []
    for points in (frequency_points, current_points):
        points = numpy.asarray(points, dtype=float)
        if points.ndim != 2 or points.shape[0] < 2 or points.shape[1] != 2:
            raise wave.MeasurementError("need two or more (vs, value) points")
        if numpy.any(points[:, 1] <= 0):
            raise wave.MeasurementError("the ring did not run at every fit point")
        if numpy.ptp(points[:, 0]) == 0:
            raise wave.MeasurementError("the fit points share one vs")
        lines.append(points)
    centre = lines[0][:, 0].mean()
    slope, f0 = numpy.polyfit(lines[0][:, 0] - centre, lines[0][:, 1], 1)
    g, i0 = numpy.polyfit(lines[1][:, 0] - centre, lines[1][:, 1], 1)
    return {"vs0": centre, "f0": f0, "kf": slope, "i0": i0, "g": g}


# SETTLING RUN

def settling_deck(env, band, vctrl, fit, first_edge, stop, forced=False):
    """Transistor bias, detector, pump, filter and regulator around a fitted ring and divider.

    With forced set, the bench holds vctrl and the reference stays low, to find the fitted
    ring's own lock point.
    """
    phase0 = -first_edge * fit["f0"]
    if forced:
        drive = [reference(env.vdd), f"vctrl_force vctrl_src 0 {vctrl}",
                 "rctrl_force vctrl_src vctrl 10"]
    else:
        count = int(math.floor((stop - first_edge - SHIFT) * FREF)) + 1
        drive = [reference(env.vdd, [first_edge + SHIFT + k / FREF for k in range(count)])]
    return "\n".join([
        f"vvdd vdd 0 {env.vdd}",
        *drive,
        levels(env.vdd, band, kick=False),
        "xbias vdd 0 pd ib_cp ib_reg vmid bias",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb ib_cp icp0 icp1 hold vmid vctrl c1 cp",
        "xlpf vctrl c1 0 lpf",
        "xregulator vdd 0 pd ib_reg vctrl band0 band1 band2 vs regulator",
        "cw_vctrl vctrl 0 15f",
        "* fitted ring and divider: the phase is counted in ring cycles",
        f"bring vs 0 i={fit['i0']}+{fit['g']}*(v(vs)-{fit['vs0']})",
        f"bphase 0 phase i=({fit['f0']}+{fit['kf']}*(v(vs)-{fit['vs0']}))*1e-9",
        "cphase phase 0 1n",
        f"bfb fb_src 0 v={env.vdd}*0.5*(1+tanh(40*sin({2 * math.pi / N}*v(phase))))",
        "rfb fb_src fb 200",
        "cw_fb fb 0 20f",
        f".ic v(vctrl)={vctrl} v(c1)={vctrl} v(phase)={phase0}",
        f".tran 5p {stop} 0 {SETTLING_STEP}\n.options method=trap klu trtol=1",
        ".save v(ref) v(fb) v(vctrl) v(phase)"])


def fitted_frequency(env, band, vctrl, fit, name):
    """Frequency of the fitted ring with the regulator at a held vctrl."""
    stop = 120e-9
    data = spice.run(env, name, settling_deck(env, band, vctrl, fit, 5e-9, stop, forced=True),
                     ["v(phase)"])
    time, phase = data["time"], data["v(phase)"]
    start = stop / 2
    return (phase[-1] - numpy.interp(start, time, phase)) / (time[-1] - start)


def fitted_preset(env, band, vctrl, fit, slope):
    """vctrl at which the fitted ring runs at the target, by Newton steps on the transistor slope."""
    for index in range(SEARCH_STEPS):
        error = (TARGET - fitted_frequency(env, band, vctrl, fit, f"preset{index}")) / slope
        vctrl += error
        if abs(error) < FITTED_TOLERANCE:
            return vctrl
    raise wave.MeasurementError("the fitted ring's lock point was not found")


# TRANSISTOR RUN

def loop_deck(env, band, vctrl, vs, starts, stop, hold=0, ripple=None):
    return "\n".join([
        core(env.vdd, ripple), reference(env.vdd, starts), levels(env.vdd, band, hold=hold),
        # The buffers start near their running charge, so that the prescaler is clocked
        # from the first ring cycles (at ff the first fb edge came after 30 ns without it).
        f".ic v(vctrl)={vctrl} v(xcore.c1)={vctrl} v(vs)={vs} "
        + characterise.IDLE_LATCHES.format(pfd="xcore.xpfd", vdd=env.vdd) + " "
        + characterise.buffer_start(vs, env.vdd, "xcore."),
        transient(stop),
        ".save v(ref) v(fb) v(vctrl) v(out0) i(vvdd) v(xcore.up) v(xcore.dn) v(xcore.p0) v(xcore.p4)"])


def idle_detector(time, up, dn, edge, vdd, start=0.2e-9):
    """Fails unless up and dn stay low from start to the first fb edge."""
    time = numpy.asarray(time, dtype=float)
    before = (time >= start) & (time < edge)
    if not before.any():
        raise wave.MeasurementError("no samples before the first fb edge")
    if numpy.any(numpy.asarray(up)[before] > vdd / 2) or numpy.any(numpy.asarray(dn)[before] > vdd / 2):
        raise wave.MeasurementError("the detector left its reset state before the first fb edge")


def lock_figures(reference, feedback, tail=TAIL, limit=100e-12, errors=False):
    """Phase error of each reference cycle, and the settling figures from it. With errors
    set, reference already holds the phase errors."""
    error = numpy.asarray(reference, dtype=float) if errors else wave.phase_errors(reference, feedback)
    if error.size < tail + 1:
        raise wave.MeasurementError(f"only {error.size} reference edges")
    settled = numpy.abs(error) < limit
    cycles = error.size
    for index in range(error.size):
        if settled[index:].all():
            cycles = index
            break
    return {"lock_error_ps": numpy.abs(error[-tail:]).max() * 1e12,
            "step_ps": abs(error[0]) * 1e12,
            "cycles_to_lock": cycles}, error


def agreement(model, transistors, cycles=20):
    """rms of model minus transistors over the first cycles, over the rms of transistors, in %.

    Both are phase errors (fb minus reference) at successive reference edges, the step's
    edge first.
    """
    model = numpy.asarray(model, dtype=float)
    transistors = numpy.asarray(transistors, dtype=float)
    if model.ndim != 1 or transistors.ndim != 1:
        raise wave.MeasurementError("trajectories must be 1-D")
    if min(model.size, transistors.size) < cycles:
        raise wave.MeasurementError(f"trajectories of {model.size} and {transistors.size} "
                                    f"cycles, {cycles} needed")
    model, transistors = model[:cycles], transistors[:cycles]
    if not (numpy.all(numpy.isfinite(model)) and numpy.all(numpy.isfinite(transistors))):
        raise wave.MeasurementError("trajectory holds a value that is not a number")
    scale = numpy.sqrt(numpy.mean(transistors ** 2))
    if scale == 0:
        raise wave.MeasurementError("the transistors' trajectory is all zero")
    return 100 * numpy.sqrt(numpy.mean((model - transistors) ** 2)) / scale


def ring_counts(clock, feedback):
    """Ring edges between successive fb edges."""
    feedback = numpy.asarray(feedback, dtype=float)
    if feedback.size < 2:
        raise wave.MeasurementError("fewer than two fb edges")
    return numpy.diff(numpy.searchsorted(clock, feedback))


def correction(time, vctrl, edge, error, window=5e-9):
    """+1 when the pump's first response moves vctrl the way that removes the phase error.

    A late fb (positive error) needs a faster ring, so vctrl must rise. The response is the
    largest excursion of vctrl in the window after the first reference edge.
    """
    time = numpy.asarray(time, dtype=float)
    vctrl = numpy.asarray(vctrl, dtype=float)
    before = numpy.interp(edge, time, vctrl)
    inside = (time >= edge) & (time <= edge + window)
    if error == 0 or not inside.any():
        raise wave.MeasurementError("no phase error or no samples after the edge")
    excursion = vctrl[inside] - before
    moved = excursion[numpy.argmax(numpy.abs(excursion))]
    if moved == 0:
        raise wave.MeasurementError("vctrl did not move")
    return 1 if (error > 0) == (moved > 0) else -1


# SUPPLY RIPPLE

def ripple_target(params):
    """Frequency of the model's largest ripple figure from half the loop bandwidth to fref/2,
    and that figure (s peak to peak)."""
    frequency, total, _ = model_bench.ripple_sweep(params)
    bandwidth, _ = linear.bandwidth(model_bench.loop_at(params, N))
    near = (frequency >= RIPPLE_LOW * bandwidth) & (frequency <= FREF / 2)
    if not near.any():
        raise wave.MeasurementError("the ripple sweep holds no frequency near the loop bandwidth")
    worst, at = linear.worst(frequency[near], total[near])
    return at, worst


def ripple_window(frequency, stop, settle=RIPPLE_SETTLE, least=RIPPLE_PERIODS):
    """Start and end of the whole ripple periods after settle periods that end by stop."""
    if not (frequency > 0 and stop > 0):
        raise wave.MeasurementError("ripple frequency and run length must be positive")
    periods = math.floor(stop * frequency + 1e-9) - settle
    if periods < least:
        raise wave.MeasurementError(f"the run holds {periods} whole ripple periods after the "
                                    f"settling, {least} needed")
    return settle / frequency, (settle + periods) / frequency


def ripple_deviation(quiet, rippled, start, stop, period):
    """Peak-to-peak difference of matched edge times from start to stop (s).

    quiet and rippled are the same run's out0 edges without and with the ripple; the edges
    are matched in order from the first, and must stay within a quarter period.
    """
    quiet = numpy.asarray(quiet, dtype=float)
    rippled = numpy.asarray(rippled, dtype=float)
    if quiet.ndim != 1 or rippled.ndim != 1 or min(quiet.size, rippled.size) < 2:
        raise wave.MeasurementError("each run needs two or more edges")
    if not (numpy.all(numpy.isfinite(quiet)) and numpy.all(numpy.isfinite(rippled))):
        raise wave.MeasurementError("edge times hold a value that is not a number")
    count = min(quiet.size, rippled.size)
    difference = rippled[:count] - quiet[:count]
    if numpy.any(numpy.abs(difference) > period / 4):
        raise wave.MeasurementError("the runs' edges are more than a quarter period apart")
    inside = (quiet[:count] >= start) & (quiet[:count] <= stop)
    if inside.sum() < 2:
        raise wave.MeasurementError("fewer than two edges in the ripple window")
    return float(numpy.ptp(difference[inside]))


class BandTable:
    """Ring runs of one band, as the model's table: the other bands are left out."""

    def __init__(self, points, band):
        self.points = sorted((p for p in points if p["band"] == band), key=lambda p: p["vctrl"])
        self.band = band
        self.at_vmid = None

    def table(self):
        grid = [p["vctrl"] for p in self.points]
        if len(grid) < 2 or numpy.any(numpy.diff(grid) <= 0):
            raise wave.MeasurementError(f"band {self.band} needs two or more distinct ring points")
        rows = [None] * 8
        rows[self.band] = [p["frequency"] for p in self.points]
        return grid, rows


def main():
    env = spice.Environment()
    before = spice.cpu_seconds()
    # The model builds, the supply paths run beside the preset, and the whole core runs
    # beside the fitted ring, each in a thread of its own.
    pool = ThreadPoolExecutor(4)
    builder = pool.submit(svmodel.Model, env.folder / "model", logic=False)

    # BLOCKS AND RING POINTS
    # The model's part of this bench: the blocks that bear on a phase step, and the ring in
    # the band of 640 MHz only.
    block = characterise.blocks(env)
    sweep = tuning.Sweep(env)
    band, points = search_band(sweep, block["vmid"])
    points = bracket(sweep, band, points)
    lock = characterise.lock_point(points, band, TARGET)
    if lock is None:
        raise wave.MeasurementError(f"band {band} has no lock point at {TARGET / 1e6:g} MHz")
    paths = pool.submit(characterise.supply_paths, env, lock)

    # WHOLE-CORE PRESET
    vctrl, runs = preset(env, band, lock)
    first = start_edge(env, band, vctrl, lock["vs"])
    held, frequency = runs[-1]
    params = characterise.assemble(env, block, BandTable(points, band), {N: lock}, paths.result())
    (env.folder / "model_params.json").write_text(json.dumps(params, indent=1))
    parameter_file = svmodel.write_parameters(params, env.folder / "model_params.txt")
    slope = lock["kvco"] if len(runs) < 2 else secant_slope(runs)

    # TRANSISTOR RUNS: every block on transistors
    # The reference meets the first fb edge and stays aligned for ALIGNED edges, while the
    # phase buffers' coupling and the regulator settle from their start, and then steps.
    # The same run with ripple on vdd is long enough for the settling and whole ripple
    # periods. Both need only the preset, so they run beside the fitted ring's runs.
    ripple_frequency, ripple_model = ripple_target(params)
    ripple_span = (RIPPLE_SETTLE + RIPPLE_PERIODS) / ripple_frequency
    edges = ALIGNED + max(AGREEMENT_CYCLES, int(math.ceil((ripple_span - SHIFT) * FREF)) + 1)
    starts = reference_starts(first, edges)
    stop = starts[-1] + LAST_EDGE
    whole = pool.submit(spice.run, env, "transistors", loop_deck(env, band, vctrl, lock["vs"], starts, stop),
                        ["v(ref)", "v(fb)", "v(vctrl)", "v(out0)", "i(vvdd)"])
    rippled = pool.submit(spice.run, env, "transistors_ripple",
                          loop_deck(env, band, vctrl, lock["vs"], starts, stop, ripple=ripple_frequency),
                          ["v(ref)", "v(fb)", "v(out0)"])

    # SETTLING RUN: fitted ring, everything else on transistors
    close = sorted(points, key=lambda p: abs(p["vctrl"] - lock["vctrl"]) if p["band"] == band else 9)[:2]
    fit = fit_ring([(p["vs"], p["frequency"]) for p in close], [(p["vs"], p["current"]) for p in close])
    settling_vctrl = fitted_preset(env, band, vctrl, fit, slope)
    start = 5e-9
    data = spice.run(env, "settling",
                     settling_deck(env, band, settling_vctrl, fit, start,
                                   start + SHIFT + (CYCLES - 0.5) / FREF),
                     ["v(ref)", "v(fb)", "v(vctrl)", "v(phase)"])
    ref = wave.crossings(data["time"], data["v(ref)"], env.vdd / 2)
    fb = wave.crossings(data["time"], data["v(fb)"], env.vdd / 2)
    figures, error = lock_figures(ref, fb)
    numpy.savetxt(env.folder / "settling.txt", numpy.column_stack([ref, error]),
                  header="reference edge (s), fb minus reference (s)")

    data = whole.result()
    ripple_data = rippled.result()
    model = builder.result()
    pool.shutdown()
    time = data["time"]
    wave.written_end(time, stop)
    ref = wave.crossings(time, data["v(ref)"], env.vdd / 2)
    if ref.size != edges:
        raise wave.MeasurementError(f"{ref.size} reference edges in the transistor run, {edges} sent")
    fb = wave.crossings(time, data["v(fb)"], env.vdd / 2)
    if fb.size == 0 or abs(fb[0] - first) > EDGE_MATCH:
        raise wave.MeasurementError("the transistor run's first fb edge left the start run's")
    clock = wave.crossings(time, data["v(out0)"], env.vdd / 2)
    counts = ring_counts(clock, fb[fb > first - 1e-12])
    transistor_error = wave.phase_errors(ref, fb)
    sign = correction(time, data["v(vctrl)"], ref[ALIGNED], transistor_error[ALIGNED])

    # RIPPLE AGAINST THE MODEL
    ripple_time = ripple_data["time"]
    wave.written_end(ripple_time, stop)
    window = ripple_window(ripple_frequency, min(stop, clock[-1]))
    ripple_transistors = ripple_deviation(
        clock, wave.crossings(ripple_time, ripple_data["v(out0)"], env.vdd / 2), *window, 1 / TARGET)
    ripple_agreement = abs(ripple_model / ripple_transistors - 1) * 100
    power = env.vdd * abs(wave.mean(time, data["i(vvdd)"], ref[0], ref[-1])) * 1e3

    # MODEL FROM THE SAME PRESET AND STEP
    # The model's ring is moved onto the core's frequency at the preset, which the prerun
    # measured, so that both start with the same frequency error as well as the same step.
    # Its reference edges are the ones the transistors' detector saw, at mid-rail after the
    # source's edge and resistance.
    grid, rows = BandTable(points, band).table()
    offset = (frequency - numpy.interp(held, grid, rows[band])) / lock["kvco"]
    model_times, model_error = model.step(parameter_file, band, N, vctrl, first, ref[0] - first,
                                          edges, aligned=ALIGNED,
                                          jump=ref[ALIGNED] - ref[0] - ALIGNED / FREF,
                                          ring_offset=offset)
    score = agreement(model_error[ALIGNED:], transistor_error[ALIGNED:], AGREEMENT_CYCLES)

    # The model's own settling from its lock point and the settling run's step
    model_settling = model.step(parameter_file, band, N, lock["vctrl"], start, SHIFT, CYCLES,
                                name="settling_step")[1]
    model_figures, _ = lock_figures(model_settling, numpy.zeros(CYCLES), errors=True)
    numpy.savetxt(env.folder / "transistor_error.txt",
                  numpy.column_stack([ref, transistor_error, model_error]),
                  header=f"reference edge (s), fb minus reference on transistors (s), in the model (s); "
                         f"the step falls on edge {ALIGNED}")

    spice.figure("vmid_v", block["vmid"])
    spice.figure("band", band)
    spice.figure("vctrl_preset_v", vctrl)
    spice.figure("preset_runs", len(runs))
    spice.figure("core_mhz", frequency / 1e6)
    spice.figure("kvco_mhz_per_v", slope / 1e6)
    spice.figure("kn_per_v", slope / TARGET)
    spice.figure("settling_vctrl_v", settling_vctrl)
    for name in ("lock_error_ps", "step_ps", "cycles_to_lock"):
        spice.figure(name, figures[name])
    spice.figure("transistor_step_ps", transistor_error[ALIGNED] * 1e12)
    spice.figure("transistor_error_end_ps", transistor_error[-1] * 1e12)
    spice.figure("ring_cycles_min", counts.min())
    spice.figure("ring_cycles_max", counts.max())
    spice.figure("correction_sign", sign)
    spice.figure("model_offset_mv", offset * 1e3)
    spice.figure("model_cycles_to_lock", model_figures["cycles_to_lock"])
    spice.figure("model_lock_error_ps", model_figures["lock_error_ps"])
    spice.figure("agreement_pct", score)
    spice.figure("power_mw", power)
    spice.figure("ripple_mhz", ripple_frequency / 1e6)
    spice.figure("ripple_transistor_ps", ripple_transistors * 1e12)
    spice.figure("ripple_model_ps", ripple_model * 1e12)
    spice.figure("ripple_agreement_pct", ripple_agreement)
    spice.figure("cpu_s", spice.cpu_seconds() - before)
    if counts.min() != N or counts.max() != N:
        print(f"transistor run counted {sorted(set(counts.tolist()))} ring cycles per fb cycle, not {N}")
        return 1
    if sign != 1:
        print("transistor run corrected with the wrong sign")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
