#!/usr/bin/env python3
import json
import math
import sys

import numpy

from benchlib import characterise, linear, noise, spice, svmodel, tuning
from benchlib.wave import MeasurementError

FREF = characterise.FREF
DIVIDES = characterise.DIVIDES
TOP = characterise.TOP
AMPLITUDE = 20e-3           # V of ripple on vdd
AGREEMENT = 0.2             # largest share between the model's ripple in time and the linear figure
RIPPLE_SETTLE = 2e-6
RIPPLE_SPAN = 1e-6          # least window of the ripple run in time
BEATS = 3                   # beat periods in the window when the ripple folds
LONGEST = 1000              # ripple periods the model's harness takes at most
STEP_SHIFT = 1e-9           # reference delay of the step, as in the loop bench
STEP_FIRST_FB = 20e-9
STEP_CYCLES = 20
RING_JOBS = 8               # bands run side by side after the first; a planted fault reruns
                            # this bench at every corner, the last corner alone on the machine
PATH_FIGURES = {"ring": "ripple_ring_ps", "load": "ripple_load_ps", "vctrl": "ripple_vctrl_ps",
                "buffers": "ripple_buffers_ps", "divider": "ripple_divider_ps",
                "pfd": "ripple_pfd_ps", "pump": "ripple_pump_ps"}


# LINEAR LOOP

def loop_at(params, n):
    """Linear loop at N's lock point: Kvco there, Icp at the reset trim code at that vctrl."""
    index = params["lock_n"].index(n)
    return linear.Loop(params["lock_icp"][index], params["lpf_r"], params["lpf_c1"], params["lpf_c2"],
                       params["lock_kvco"][index], params["reg_pole"], n, params["fref"])


def loop_figures(params):
    """Band, Kn, G, bandwidth and peaking for every N."""
    figures = {}
    for index, n in enumerate(params["lock_n"]):
        loop = loop_at(params, n)
        bandwidth, peaking = linear.bandwidth(loop)
        figures[n] = {"band": params["lock_band"][index], "kn": loop.kvco / (n * loop.fref),
                      "g": loop.gain, "bw": bandwidth, "peaking": peaking}
    return figures


def ripple_model(params):
    loop = loop_at(params, TOP)
    vctrl = params["lock_vctrl"][params["lock_n"].index(TOP)]
    up = numpy.interp(vctrl, params["pump_v"], params["pump_up"])
    dn = numpy.interp(vctrl, params["pump_v"], params["pump_dn"])
    # In lock both switches conduct for the reset overlap, so a supply move that changes
    # up and dn unequally leaves charge that the detector answers like an fb offset.
    pump = params["pfd_reset"] * (up * params["pump_up_sens"] - dn * params["pump_dn_sens"]) / loop.icp
    return linear.Ripple(loop, params["kvs"], params["buf_sens"], params["div_sens"],
                         params["pfd_fb_sens"] - params["pfd_sens"], pump, AMPLITUDE,
                         kvdd=params["kvdd"], kvdd_slow=params["kvdd_slow"],
                         kvdd_pole=params["kvdd_pole"])


def complex_list(params, name):
    return numpy.asarray(params[f"{name}_mag"]) * numpy.exp(1j * numpy.asarray(params[f"{name}_phase"]))


def ripple_sweep(params):
    """The total and each path's share at every frequency of the rejection run, N = 16."""
    frequency = numpy.asarray(params["psr_f"], dtype=float)
    rejection = complex_list(params, "psr")
    coupling = complex_list(params, "ctrl")
    per_decade = (frequency.size - 1) / math.log10(frequency[-1] / frequency[0])
    if per_decade < characterise.RIPPLE_PER_DECADE - 0.5:
        raise MeasurementError(f"ripple sweep has {per_decade:.1f} points a decade")
    total, shares = ripple_model(params).sweep(frequency, rejection, coupling)
    return frequency, total, shares


def vctrl_coupling(params):
    """Capacitance from vdd into vctrl that gives the measured coupling at the sweep's first
    frequency, where the filter is C1 + C2 alone."""
    loop = loop_at(params, TOP)
    first = params["psr_f"][0]
    return params["ctrl_mag"][0] / abs(loop.impedance(first)) / (2 * math.pi * first)


def ripple_periods(frequency):
    """Whole ripple periods for the run in time: a microsecond, or BEATS beats where the
    detector folds the ripple down."""
    span = RIPPLE_SPAN
    alias = float(linear.fold(frequency, FREF))
    if frequency > FREF / 2 and alias > 0:
        span = max(span, BEATS / alias)
    return min(int(math.ceil(span * frequency)), LONGEST)


def rms(values):
    return float(numpy.sqrt(numpy.mean(numpy.square(values))))


# MODEL RUNS

def cold_starts(model, parameter_file):
    results = {n: model.cold(parameter_file, n, name=f"cold_n{n}") for n in DIVIDES}
    for n, result in results.items():
        if result["lock_time"] is None or result["band"] is None:
            raise MeasurementError(f"the model did not lock at N = {n}")
    return results


def write(env, params):
    (env.folder / "model_params.json").write_text(json.dumps(params, indent=1))
    return svmodel.write_parameters(params, env.folder / "model_params.txt")


def main():
    env = spice.Environment()
    before = spice.cpu_seconds()
    spent = {}
    # Built first, so that a tree without the control logic fails before any simulation.
    model = svmodel.Model(env.folder / "model", logic=True)
    spent["build"] = model.build_cpu

    # BLOCKS AND RING TABLES
    start = spice.cpu_seconds()
    block = characterise.blocks(env)
    spent["blocks"] = spice.cpu_seconds() - start
    start = spice.cpu_seconds()
    rings = characterise.Rings(env, block["vmid"], block["control"], tuning.Sweep(env, RING_JOBS))
    candidates = {n: characterise.candidate_bands(rings.at_vmid, n * FREF) for n in DIVIDES}
    every_lock = rings.locks([(n, band) for n in DIVIDES for band in candidates[n]])
    spent["rings"] = spice.cpu_seconds() - start

    # BANDS THE LOGIC PICKS
    # The logic's count can read either way near a band's edge, so every candidate band has
    # its lock point, and the model's cold start with the real logic picks among them. The
    # first guess keeps a bit where a count of 31 is the likelier reading.
    likely = (characterise.WINDOW - 0.5) / characterise.WINDOW
    picked = {n: characterise.searched_band(rings.at_vmid, likely * n * FREF) for n in DIVIDES}
    paths = None
    for _ in range(2):
        locks = {n: every_lock[n, picked[n]] for n in DIVIDES}
        if paths is None or paths["lock"] is not locks[TOP]:
            start = spice.cpu_seconds()
            paths = characterise.supply_paths(env, locks[TOP])
            spent["paths"] = spent.get("paths", 0.0) + spice.cpu_seconds() - start
        params = characterise.assemble(env, block, rings, locks, paths)
        parameter_file = write(env, params)
        cold = cold_starts(model, parameter_file)
        bands = {n: cold[n]["band"] for n in DIVIDES}
        strange = [n for n in DIVIDES if bands[n] not in candidates[n]]
        if strange:
            raise MeasurementError("the model locked outside the search's bands at N = "
                                   + ", ".join(f"{n} (band {bands[n]})" for n in strange))
        if bands == picked:
            break
        picked = bands
    else:
        raise MeasurementError("the model's bands moved when their lock points were put in")

    # LINEAR FIGURES
    figures = loop_figures(params)
    frequency, total, shares = ripple_sweep(params)
    worst, worst_frequency = linear.worst(frequency, total)
    at = int(numpy.argmax(total))

    # RIPPLE IN TIME
    timed = model.ripple(parameter_file, AMPLITUDE, worst_frequency, RIPPLE_SETTLE,
                         periods=ripple_periods(worst_frequency), n=TOP, band=picked[TOP],
                         name="ripple_worst")
    agreement = timed["tie_pp"] / worst - 1

    # STEP AGAINST THE LINEAR LOOP
    index = params["lock_n"].index(TOP)
    times, errors = model.step(parameter_file, picked[TOP], TOP, params["lock_vctrl"][index],
                               STEP_FIRST_FB, STEP_SHIFT, STEP_CYCLES)
    expected = linear.step_error(loop_at(params, TOP), STEP_SHIFT, times - times[0])
    step_difference = rms(errors - expected) / rms(errors)

    # RANDOM JITTER
    start = spice.cpu_seconds()
    lock = locks[TOP]
    budget = noise.budget(env, {"band": lock["band"], "vctrl": lock["vctrl"], "vs": lock["vs"],
                                "kvs": lock["kvs"], "pfd_reset": params["pfd_reset"]}, loop_at(params, TOP))
    spent["noise"] = spice.cpu_seconds() - start

    # FIGURES
    print(f"# random jitter: {budget['basis']}")
    for name, value in budget["figures"].items():
        spice.figure(name, value)
    spice.figure("ripple_jitter_ps", worst * 1e12)
    spice.figure("ripple_worst_mhz", worst_frequency / 1e6)
    for path, name in PATH_FIGURES.items():
        spice.figure(name, shares[path][at] * 1e12)
    spice.figure("ripple_model_ps", timed["tie_pp"] * 1e12)
    spice.figure("ripple_agreement_pct", agreement * 100)
    spice.figure("bw_min_mhz", min(f["bw"] for f in figures.values()) / 1e6)
    spice.figure("bw_max_mhz", max(f["bw"] for f in figures.values()) / 1e6)
    spice.figure("peaking_db", max(f["peaking"] for f in figures.values()))
    spice.figure("icp_r_v", characterise.icp_r(block["currents"], params["lpf_r"]))
    spice.figure("lock_us", max(result["lock_time"] for result in cold.values()) * 1e6)
    for n in DIVIDES:
        spice.figure(f"band_n{n}", figures[n]["band"])
        spice.figure(f"kn_n{n}", figures[n]["kn"])
        spice.figure(f"g_n{n}", figures[n]["g"])
        spice.figure(f"bw_mhz_n{n}", figures[n]["bw"] / 1e6)
        spice.figure(f"peaking_db_n{n}", figures[n]["peaking"])
        spice.figure(f"lock_us_n{n}", cold[n]["lock_time"] * 1e6)
    spice.figure("buffer_ps_per_mv", abs(params["buf_sens"]) * 1e9)
    spice.figure("ring_ppm_per_mv", params["kvdd"] / (TOP * FREF) * 1e3)
    spice.figure("ring_slow_ppm_per_mv", params["kvdd_slow"] / (TOP * FREF) * 1e3)
    spice.figure("ring_current_ua_per_mv", params["gvdd"] * 1e3)
    spice.figure("ring_slow_current_ua_per_mv", params["gvdd_slow"] * 1e3)
    spice.figure("vctrl_coupling_ff", vctrl_coupling(params) * 1e15)
    spice.figure("divider_ps_per_mv", abs(params["div_sens"]) * 1e9)
    spice.figure("step_difference_pct", step_difference * 100)
    spice.figure("ring_runs", params["ring_runs"])
    spent["model"] = sum(run["cpu"] for run in model.runs)
    for stage, seconds in spent.items():
        spice.figure(f"cpu_{stage}_s", seconds)
    spice.figure("cpu_s", spice.cpu_seconds() - before)

    if abs(agreement) > AGREEMENT:
        print(f"the model gives {timed['tie_pp'] * 1e12:.4g} ps of ripple at "
              f"{worst_frequency / 1e6:.4g} MHz, the linear loop {worst * 1e12:.4g} ps")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
