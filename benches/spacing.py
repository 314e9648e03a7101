#!/usr/bin/env python3
import sys

import numpy

import psr
from benchlib import characterise, spice, wave
from benchlib.wave import MeasurementError

FREF = 40e6
N = 16
TARGET = N * FREF
PHASES = 8
LEAST_CYCLES = 16
SEARCH_STEPS = 5
TOLERANCE = 0.0025      # the timed run reads 0.26 to 0.6 % above its search point at tt, so both stay under RING_CHECK
RING_CHECK = 0.01       # largest share the timed run may stray from the target
SWING = 0.1             # each output must reach within this share of vdd of both rails
KICK_END = 10e-12       # the held ring's crowbar current pulls vs down, so the kick ends at once
MAX_STEP = 15e-12       # halving it moved error_ps by 0.12 ps at tt
SETTLE = 40e-9          # the coupling capacitors settle within 3 mV at tt, ss and ff; error_ps moved 0.11 ps from 28 to 50 ns at tt
RUN_CYCLES = LEAST_CYCLES + 3   # after SETTLE: the first edge, the timed cycles and the closing one
BYPASS_START = 0.2e-9   # device bypass took 18 % off the CPU and moved error_ps by 0.05 to 0.08 ps at tt
DRIFT = 3e-3            # V over the timed cycles, about 0.3 ps of spacing left to settle


# MEASUREMENT

def output_edges(t, outputs, vdd, start=0.0, swing=SWING):
    """Rising and falling crossings of vdd / 2 of every output, out0 first.

    outputs holds one waveform a phase. Each must reach both rails within swing of vdd
    after start, so a stuck or half-swing output fails rather than giving edges.
    """
    t = numpy.asarray(t, dtype=float)
    if len(outputs) != PHASES:
        raise MeasurementError(f"{len(outputs)} outputs, expected {PHASES}")
    if t.ndim != 1 or t.size < 2 or not numpy.all(numpy.isfinite(t)):
        raise MeasurementError("time must be a 1-D array of numbers")
    if numpy.any(numpy.diff(t) < 0):
        raise MeasurementError("time must not fall")
    after = t >= start
    rises, falls = [], []
    for k, v in enumerate(outputs):
        v = numpy.asarray(v, dtype=float)
        if v.shape != t.shape or not numpy.all(numpy.isfinite(v)):
            raise MeasurementError(f"out{k} is garbled")
        if v[after].min() > swing * vdd or v[after].max() < (1 - swing) * vdd:
            raise MeasurementError(f"out{k} does not swing rail to rail")
        rises.append(wave.crossings(t, v, vdd / 2, "rise"))
        falls.append(wave.crossings(t, v, vdd / 2, "fall"))
    return rises, falls


def spacing(rises, falls, start, least=LEAST_CYCLES):
    """Phase spacing and duty figures of every whole cycle after start.

    A cycle runs from a rising edge of out0 to its next one, and every other output must
    rise exactly once inside it, in the order out1 to out7. The ring's wiring (ring x p0 p5
    p2 p7, ring y p4 p1 p6 p3) puts p_k, and so out_k, k T / 8 after phase 0. Its duty runs from that rising
    edge to the output's next one, so the last cycle of out0 only closes the others.
    Errors are t_k - t_0 - k T / 8 in seconds, T the mean period of out0 over the cycles.
    """
    if len(rises) != PHASES or len(falls) != PHASES:
        raise MeasurementError(f"edges of {len(rises)} and {len(falls)} outputs, expected {PHASES}")
    rises = [numpy.asarray(r, dtype=float) for r in rises]
    falls = [numpy.asarray(f, dtype=float) for f in falls]
    for k, edges in enumerate(rises + falls):
        if edges.ndim != 1 or not numpy.all(numpy.isfinite(edges)) or numpy.any(numpy.diff(edges) <= 0):
            raise MeasurementError(f"edges of out{k % PHASES} are garbled")

    bounds = rises[0][rises[0] >= start]
    count = bounds.size - 2
    if count < least:
        raise MeasurementError(f"{max(count, 0)} whole cycles after {start:g} s, {least} needed")

    # rising edge of each output in each cycle, and in the one after the last
    times = numpy.empty((count + 1, PHASES))
    for c in range(count + 1):
        for k in range(PHASES):
            inside = rises[k][(rises[k] >= bounds[c]) & (rises[k] < bounds[c + 1])]
            if inside.size != 1:
                raise MeasurementError(f"out{k} rises {inside.size} times in cycle {c}")
            times[c, k] = inside[0]
        late = numpy.nonzero(numpy.diff(times[c]) <= 0)[0]
        if late.size:
            raise MeasurementError(f"out{late[0] + 1} rises before out{late[0]} in cycle {c}: "
                                   "phases out of order")

    period = (bounds[count] - bounds[0]) / count
    errors = times[:count] - times[:count, :1] - numpy.arange(PHASES) * period / PHASES

    duty = numpy.empty((count, PHASES))
    for k in range(PHASES):
        for c in range(count):
            rise, following = times[c, k], times[c + 1, k]
            inside = falls[k][(falls[k] > rise) & (falls[k] < following)]
            if inside.size != 1:
                raise MeasurementError(f"out{k} falls {inside.size} times in its cycle {c}")
            duty[c, k] = (inside[0] - rise) / (following - rise)

    cycle, phase = numpy.unravel_index(numpy.argmax(numpy.abs(errors)), errors.shape)
    duty_cycle, duty_phase = numpy.unravel_index(numpy.argmax(numpy.abs(duty - 0.5)), duty.shape)
    return {"cycles": count, "period": period, "errors": errors, "duty": duty,
            "error": float(abs(errors[cycle, phase])), "worst_phase": int(phase),
            "worst_cycle": int(cycle), "worst_error": float(errors[cycle, phase]),
            "duty_error": float(abs(duty[duty_cycle, duty_phase] - 0.5)),
            "worst_duty_phase": int(duty_phase), "worst_duty_cycle": int(duty_cycle),
            "worst_duty": float(duty[duty_cycle, duty_phase])}


def divider_counts(clock, prescaled, feedback, first, last, n=N, modulus=N // 4):
    """Clock cycles between successive fb edges, which must be n apart.

    At N = 16 the prescaler divides by modulus throughout, so its edges from first to last
    must be modulus clock cycles apart and leave no longer gap at either end.
    """
    clock, prescaled, feedback = (numpy.asarray(x, dtype=float) for x in (clock, prescaled, feedback))
    if feedback.size < 2:
        raise MeasurementError(f"{feedback.size} fb edges: the counters are not running")
    counts = numpy.diff(numpy.searchsorted(clock, feedback))
    if numpy.any(counts != n):
        raise MeasurementError(f"fb edges {counts.tolist()} clock cycles apart, expected {n}")
    inside = numpy.searchsorted(clock, prescaled[(prescaled >= first) & (prescaled <= last)])
    start, stop = numpy.searchsorted(clock, [first, last])
    if (inside.size < 2 or numpy.any(numpy.diff(inside) != modulus)
            or inside[0] - start > modulus or stop - inside[-1] > modulus):
        raise MeasurementError(f"prescaler edges after clock cycles {(inside - start).tolist()} "
                               f"of the timed {stop - start}, expected every {modulus}")
    return counts


def coupling_drift(t, phases, gates, first, last):
    """Largest change of input stage output minus gate voltage of any buffer's coupling
    capacitor from first to last, both taken at the same point of the ring's cycle."""
    t = numpy.asarray(t, dtype=float)
    if len(phases) != PHASES or len(gates) != PHASES:
        raise MeasurementError(f"{len(phases)} phases and {len(gates)} gates, expected {PHASES}")
    if not t[0] <= first < last <= t[-1]:
        raise MeasurementError("the timed cycles lie outside the run")
    drift = []
    for phase, gate in zip(phases, gates):
        voltage = numpy.asarray(phase, dtype=float) - numpy.asarray(gate, dtype=float)
        if voltage.shape != t.shape or not numpy.all(numpy.isfinite(voltage)):
            raise MeasurementError("a coupling waveform is garbled")
        drift.append(numpy.interp(last, t, voltage) - numpy.interp(first, t, voltage))
    return float(numpy.max(numpy.abs(drift)))


# SEARCH

def operating_point(rings, band, points, tolerance=TOLERANCE):
    """Ring point in band within tolerance of the target, by secant steps from points."""
    low, high = psr.LOW_VCTRL, rings.env.vdd - psr.HEADROOM
    for _ in range(SEARCH_STEPS):
        if abs(points[-1]["frequency"] / TARGET - 1) < tolerance:
            return points[-1]
        if len(points) < 2:
            vctrl = psr.first_step(points[0]["vctrl"], points[0]["frequency"], TARGET, low, high,
                                   psr.GAIN_MIDDLE)
        else:
            vctrl = psr.secant([(p["vctrl"], p["frequency"]) for p in points], TARGET, low, high)
        points.append(rings.point(band, vctrl))
    if abs(points[-1]["frequency"] / TARGET - 1) < tolerance:
        return points[-1]
    raise MeasurementError(f"vctrl search for {TARGET / 1e6:g} MHz did not converge in band {band}")


# DECK

def deck(env, point, stop, max_step=MAX_STEP):
    """Regulator, ring, buffers with their loads, prescaler and counters at N = 16, and fb on
    a detector, at the point's vctrl and band.

    The regulator and ring come first, in the order of psr's ring points, so that they draw
    the same mismatch as the search did.
    """
    vdd, vs = env.vdd, point["vs"]
    phases = characterise.buffer_start(vs, vdd)
    return "\n".join([
        psr.regulator(env, point["vctrl"]), psr.levels(env, point["band"]),
        f"vkick kick_src 0 pwl(0 {vdd} {KICK_END} {vdd} {KICK_END + 100e-12} 0)",
        "rkick kick_src kick 1k",
        "xring vs 0 band0 band1 band2 kick p0 p1 p2 p3 p4 p5 p6 p7 ring_core",
        spice.loaded_outputs(),
        "xswallow vdd 0 prescaled m4 a0 a1 mc fb swallow",
        "cw_fb fb 0 20f",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "rref ref 0 1k", "rm4 m4 vdd 1k", "ra0 a0 0 1k", "ra1 a1 0 1k",
        ".options method=trap noopiter klu rshunt=1e10",
        # The counters start at count 3 with fb low, so that fb rises within two prescaler
        # cycles.
        f".ic v(vs)={vs:.4f} {phases} v(xswallow.s0)=0 v(xswallow.s1)={vdd} v(xswallow.sf)=0",
        f".tran 5p {stop} 0 {max_step}"])


OUTPUTS = [f"v(out{k})" for k in range(PHASES)]
RING = [f"v(p{k})" for k in range(PHASES)]
GATES = [f"v(xbuffer{k}.g)" for k in range(PHASES)]
INPUTS = [f"v(xbuffer{k}.pin)" for k in range(PHASES)]
VECTORS = ["v(vs)", "v(fb)", "v(prescaled)"] + OUTPUTS + RING + GATES + INPUTS


def commands():
    """Control lines that run the deck without device bypass up to BYPASS_START and with it
    from there.

    With bypass, the operating point left the regulator's replica loop unsolved at some seeds
    (vrep 0.32 V under vctrl, 164 mA from vdd), so bypass is turned on only after the kick's
    breakpoints. The stop is the first debug entry, so delete 1 removes it and keeps the saves.
    """
    return [f"stop when time > {BYPASS_START:.6e}", "save " + " ".join(VECTORS), "run", "delete 1",
            "option bypass=1", "resume"]


def timed_run(env, point, name="timed", max_step=MAX_STEP):
    """The timed run at the point, and its figures."""
    stop = SETTLE + RUN_CYCLES / TARGET
    data = spice.run(env, name, deck(env, point, stop, max_step), VECTORS, commands=commands())
    t = data["time"]
    wave.written_end(t, stop)
    rises, falls = output_edges(t, [data[vector] for vector in OUTPUTS], env.vdd, SETTLE)
    result = spacing(rises, falls, SETTLE)
    first = rises[0][rises[0] >= SETTLE][0]
    last = first + result["cycles"] * result["period"]
    fb = wave.crossings(t, data["v(fb)"], env.vdd / 2, "rise")
    prescaled = wave.crossings(t, data["v(prescaled)"], env.vdd / 2, "rise")
    result["divider"] = divider_counts(rises[0], prescaled, fb, first, last)
    result["vs"] = wave.mean(t, data["v(vs)"], first, last)
    result["drift"] = coupling_drift(t, [data[vector] for vector in INPUTS],
                                     [data[vector] for vector in GATES], first, last)
    result["input_mean"] = numpy.mean([wave.mean(t, data[vector], first, last) for vector in INPUTS])
    # For the designer: the falling edges, and the ring's own phases, whose rising edges
    # start the outputs' rising ones
    result["falling"] = spacing(falls, rises, SETTLE)
    level = result["vs"] / 2
    result["ring"] = spacing([wave.crossings(t, data[vector], level, "rise") for vector in RING],
                             [wave.crossings(t, data[vector], level, "fall") for vector in RING], SETTLE)
    return result


def main():
    env = spice.Environment()
    before = spice.cpu_seconds()

    rings = psr.Ring(env)
    band, points = rings.searched_band(TARGET)
    point = operating_point(rings, band, points)
    result = timed_run(env, point)
    frequency = 1 / result["period"]

    spice.figure("error_ps", result["error"] * 1e12)
    spice.figure("duty_error_pct", result["duty_error"] * 100)
    spice.figure("ring_mhz", frequency / 1e6)
    spice.figure("band", band)
    spice.figure("vctrl_v", point["vctrl"])
    spice.figure("vs_v", result["vs"])
    spice.figure("worst_phase", result["worst_phase"])
    spice.figure("worst_error_ps", result["worst_error"] * 1e12)
    spice.figure("worst_cycle", result["worst_cycle"])
    spice.figure("worst_duty_phase", result["worst_duty_phase"])
    spice.figure("worst_duty_pct", result["worst_duty"] * 100)
    spice.figure("falling_error_ps", result["falling"]["error"] * 1e12)
    spice.figure("ring_error_ps", result["ring"]["error"] * 1e12)
    spice.figure("ring_worst_phase", result["ring"]["worst_phase"])
    spice.figure("coupling_drift_mv", result["drift"] * 1e3)
    spice.figure("input_mean_offset_mv", (result["input_mean"] - result["vs"] / 2) * 1e3)
    spice.figure("cycles", result["cycles"])
    spice.figure("ring_runs", rings.count)
    spice.figure("cpu_s", spice.cpu_seconds() - before)
    if abs(frequency / TARGET - 1) > RING_CHECK:
        print(f"the timed run's ring runs at {frequency / 1e6:.2f} MHz, not within "
              f"{RING_CHECK:.0%} of {TARGET / 1e6:g} MHz")
        return 1
    if result["drift"] > DRIFT:
        print(f"a coupling capacitor moved {result['drift'] * 1e3:.2f} mV over the timed cycles: "
              "the buffers had not settled")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
