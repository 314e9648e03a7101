#!/usr/bin/env python3
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy

from bands import ring_frequency
from benchlib import spice, wave
from benchlib.wave import MeasurementError

POWER_UP = 1.5e-6  # 60 reference cycles at 40 MHz
RUN = 1e-6  # after kick falls: the row reads the ring 1 us after the power-up state ends
WINDOW = 20e-9
LATCH_KICK = 50e-9  # kick rises here in the latched case
LEAST_CYCLES = 3

# STEP CONTROL
# The error control takes 30 to 50 ps steps while the ring runs, and nothing
# but the bias and the hold path moves while the kick holds it.
MAX_STEP = 2e-9
START = 20e-9       # fine steps after the kick falls, while the ring starts
SETTLE = 30e-9      # fine steps before the window, while vs recovers
SEGMENT = 100e-9    # survival count across the coarse span
FINE = "trtol=7 bypass=0 method=trap"

# Between START and SETTLE the ring runs on coarse steps. Its frequency reads
# up to 15 % low there and vs up to 40 mV off, so only the cycle count is read
# in that span, to show that the ring kept running. The window is read after
# SETTLE on fine steps again, with trapezoidal integration. The coarse span
# uses second-order gear integration, whose numerical damping could stop a
# marginal ring but can't keep a stalled one running. At ff and -40 C the
# buffers' edges hold the step near 50 ps whatever the tolerances; with gear
# in a 100 ns coarse span, the run to its end took 100 s of CPU against 133 s.
COARSE = "trtol=50 bypass=1 method=gear maxord=2"

# Ring nodes in the latched pattern: stage k of ring x equals stage k of ring y.
# Ring x is p0 p5 p2 p7 and ring y is p4 p1 p6 p3.
LATCHED = {"p0": 1, "p4": 1, "p5": 0, "p1": 0, "p2": 1, "p6": 1, "p7": 0, "p3": 0}

CASES = {"band0": (0, False), "band7": (7, False), "latched": (0, True)}


def lowest(results):
    """Smallest frequency over the cases, with its case; every case must be present."""
    if not results:
        raise MeasurementError("no cases")
    missing = [case for case in CASES if case not in results]
    if missing:
        raise MeasurementError("missing cases: " + ", ".join(missing))
    for case, value in results.items():
        if not numpy.isfinite(value) or value < 0:
            raise MeasurementError(f"{case}: frequency {value!r} is not a non-negative number")
    case = min(results, key=results.get)
    return results[case], case


def slowest(t, v, level, start, stop, segment=SEGMENT):
    """Lowest cycle count over time in the segments of about segment that tile [start, stop].

    A ring that stalls in a segment loses those cycles from its count, and one that
    never crosses reads 0.
    """
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(v))):
        raise MeasurementError("time and signal must be equal 1-D arrays of numbers")
    if not (t[0] <= start < stop <= t[-1] and stop - start >= segment > 0):
        raise MeasurementError(f"span {start:g} to {stop:g} s lies outside the run or is under a segment")
    edges = numpy.linspace(start, stop, int(round((stop - start) / segment)) + 1)
    counts = numpy.histogram(wave.crossings(t, v, level, "rise"), edges)[0]
    return float(numpy.min(counts / numpy.diff(edges)))


def deck(vdd, band, latched, vs_guess):
    kick_rise = LATCH_KICK if latched else 0.0
    kick_fall = kick_rise + POWER_UP
    stop = kick_fall + RUN
    kick = (f"pwl(0 0 {kick_rise} 0 {kick_rise + 100e-12} {vdd} {kick_fall} {vdd} "
            f"{kick_fall + 100e-12} 0)" if latched else
            f"pwl(0 {vdd} {kick_fall} {vdd} {kick_fall + 100e-12} 0)")
    pd = "0" if latched else f"pwl(0 {vdd} 10p {vdd} 110p 0)"
    lines = [
        "* SUPPLY AND CONTROLS",
        f"Vdd vdd 0 {vdd}",
        f"Vpd pd_source 0 {pd}",
        "Rpd pd_source pd 1k",
        f"Vhigh high 0 {vdd}",
        "Rhold high hold 1k",
        f"Vkick kick_source 0 {kick}",
        "Rkick kick_source kick 1k",
        "Ricp0 high icp0 1k",
        "Ricp1 0 icp1 1k",
        "Rup 0 up 1k",
        "Rupb high upb 1k",
        "Rdn 0 dn 1k",
        "Rdnb high dnb 1k",
        "Rmc 0 mc 1k",
    ]
    for bit in range(3):
        lines.append(f"Rband{bit} {'high' if (band >> bit) & 1 else '0'} band{bit} 1k")
    lines += [
        "",
        "* BIAS, PUMP IN HOLD, FILTER AND REGULATOR",
        "Xbias vdd 0 pd ib_cp ib_reg vmid bias",
        "Xcp vdd 0 up upb dn dnb ib_cp icp0 icp1 hold vmid vctrl c1 cp",
        "Xlpf vctrl c1 0 lpf",
        "Xregulator vdd 0 pd ib_reg vctrl band0 band1 band2 vs regulator",
        "Cw_vctrl vctrl 0 15f",
        "",
        "* RING, BUFFERS AND DIVIDER INPUTS",
        "Xring vs 0 band0 band1 band2 kick p0 p1 p2 p3 p4 p5 p6 p7 ring_core",
        spice.loaded_outputs(),
    ]
    lines += ["Cw_prescaled prescaled 0 2f", "", ".options klu"]
    if latched:
        # The operating point is solved with the ring held in the latched
        # pattern and the supplies up, then released at t = 0.
        lines.append(".ic " + " ".join(f"v({node})={level * vs_guess:.3f}" for node, level in LATCHED.items()))
        lines.append(f".tran 100p {stop} 0 {MAX_STEP}")
    else:
        lines.append(f".tran 100p {stop} 0 {MAX_STEP} uic")
    return "\n".join(lines), kick_rise, kick_fall, stop


def steps(kick_fall, stop):
    """Control lines that run the deck fine, coarse from START and fine again SETTLE before the window.

    The deck must hold no .save, which delete all would drop with the stops. Its
    sources have no breakpoint after the kick falls, because resumed spans have not
    been checked across one.
    """
    coarse_end = stop - WINDOW - SETTLE
    if not kick_fall + START < coarse_end:
        raise MeasurementError("no span is left for coarse steps")
    return [f"stop when time > {kick_fall + START:.6e}", "run", "delete all",
            f"stop when time > {coarse_end:.6e}", f"option {COARSE}", "resume", "delete all",
            f"option {FINE}", "resume"]


def run_case(env, case):
    band, latched = CASES[case]
    body, kick_rise, kick_fall, stop = deck(env.vdd, band, latched, 0.55 * env.vdd)
    data = spice.run(env, f"startup_{case}", body, ["v(out0)", "v(vs)", "v(vctrl)"], core=False,
                     commands=steps(kick_fall, stop))
    t = data["time"]
    stop = wave.written_end(t, stop)
    level = env.vdd / 2
    frequency = ring_frequency(t, data["v(out0)"], level, stop - WINDOW, stop, least=LEAST_CYCLES)
    survival = slowest(t, data["v(out0)"], level, kick_fall + START, stop - WINDOW - SETTLE)
    before = None
    if latched:
        before = ring_frequency(t, data["v(out0)"], level, kick_rise - 30e-9, kick_rise,
                                least=LEAST_CYCLES)
    return frequency, survival, before


def main():
    env = spice.Environment()
    with ThreadPoolExecutor(len(CASES)) as pool:  # one ngspice process for each case
        results = dict(zip(CASES, pool.map(lambda case: run_case(env, case), CASES)))
    for case, (frequency, survival, before) in results.items():
        spice.figure(f"{case}_mhz", frequency / 1e6)
        spice.figure(f"{case}_coarse_mhz", survival / 1e6)
        if before is not None:
            spice.figure(f"{case}_before_kick_mhz", before / 1e6)
    value, _ = lowest({case: result[0] for case, result in results.items()})
    spice.figure("min_mhz", value / 1e6)
    spice.figure("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


if __name__ == "__main__":
    main()
