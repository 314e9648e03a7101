#!/usr/bin/env python3
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

import psr
from benchlib import characterise, spice, wave
from benchlib.wave import MeasurementError

FREF = 40e6
TARGET = 16 * FREF
HARMONICS = (1, 2, 3)
KV_STEP = 0.02          # V either side of the lock point
ICP_CODE = 1

# lock runs
FIRST_EDGE = 2e-9       # first reference edge
CYCLES = 10             # reference cycles in each run
READ_CYCLES = 4         # the last ones, where the ripple is read
READ_PHASE = 0.5        # the read window starts this share of a period after a reference edge
LAG_STEP = 3e-12        # fb lag either side of the detector's static offset
SETTLED = 0.01          # the last two cycles' harmonics agree within this share of the largest
FB_WIRE = 20e-15        # the wire estimates of bervane_core
VCTRL_WIRE = 15e-15
MAX_STEP = 50e-12
# vntol and abstol set the ripple, reltol hardly: at tt the first harmonic moved 0.5 % from
# reltol 3e-6 to 1e-4, and 20 % with vntol 1e-8 and abstol 1e-14.
OPTIONS = "method=trap klu reltol=1e-4 vntol=1e-9 abstol=1e-15 chgtol=1e-18"

# regulator transfer
AC_START, AC_STOP = 1e3, 200e6
AC_PER_DECADE = 100
AGREEMENT_DB = 1.0      # the .ac against vs over vctrl in the lock runs


# MEASUREMENT

def _waveform(t, v, least=2):
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < least:
        raise MeasurementError("time and value must be equal 1-D arrays")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(v))):
        raise MeasurementError("waveform holds a value that is not a number")
    if numpy.any(numpy.diff(t) <= 0):
        raise MeasurementError("time must rise")
    return t, v


def ripple(t, v, start, cycles, fref=FREF, harmonics=HARMONICS):
    """Complex amplitude of v at each harmonic of fref, in each of cycles whole periods from
    start, and the drift taken out first (V/s).

    The drift is a straight line through the means of the cycles, which leaves a periodic
    ripple whole. Returns (coefficients, drift), coefficients[n][i] being cycle n at
    harmonics[i], each the peak amplitude as a complex number.
    """
    t, v = _waveform(t, v)
    if cycles < 2:
        raise MeasurementError("the drift needs two cycles or more")
    if not fref > 0 or not harmonics or min(harmonics) < 1:
        raise MeasurementError("harmonics need a positive fref and orders from 1")
    period = 1 / fref
    bounds = start + period * numpy.arange(cycles + 1)
    if bounds[0] < t[0] or bounds[-1] > t[-1] + 1e-6 * period:
        raise MeasurementError(f"{cycles} cycles from {start:g} s do not fit in the record")
    inside = t[(t > bounds[0]) & (t < bounds[-1])]
    grid = numpy.union1d(inside, bounds)
    values = numpy.interp(grid, t, v)
    if grid.size < 16 * cycles:
        raise MeasurementError("too few points a cycle")
    marks = numpy.searchsorted(grid, bounds)

    def integral(samples):
        steps = numpy.diff(grid)
        area = numpy.concatenate(([0], numpy.cumsum((samples[1:] + samples[:-1]) / 2 * steps)))
        return numpy.diff(area[marks])

    means = integral(values) * fref
    centres = bounds[:-1] + period / 2
    drift, offset = numpy.polyfit(centres - centres[0], means, 1)
    values = values - offset - drift * (grid - centres[0])

    coefficients = []
    for k in harmonics:
        turn = numpy.exp(-2j * math.pi * k * fref * (grid - bounds[0]))
        real = integral(values * turn.real)
        imaginary = integral(values * turn.imag)
        coefficients.append(2 * fref * (real + 1j * imaginary))
    return numpy.array(coefficients).T, float(drift)


def settled(coefficients, share=SETTLED):
    """Fails unless the last two cycles agree at every harmonic, within share of the largest
    amplitude over the cycles."""
    coefficients = numpy.asarray(coefficients)
    if coefficients.ndim != 2 or coefficients.shape[0] < 2:
        raise MeasurementError("settling needs two cycles")
    scale = numpy.max(numpy.abs(coefficients.mean(axis=0)))
    change = numpy.max(numpy.abs(coefficients[-1] - coefficients[-2]))
    if not numpy.isfinite(change) or change > share * scale:
        raise MeasurementError(f"the last two cycles differ by {change:.3g} V against "
                               f"{scale:.3g} V of ripple")


def sideband_dbc(kv, amplitude, harmonic, fref=FREF):
    """Each sideband of the carrier, by narrow-band FM, for a ripple of amplitude (V peak) at
    harmonic x fref on a control with gain kv (Hz/V)."""
    if not (numpy.isfinite(kv) and kv > 0):
        raise MeasurementError(f"ring gain {kv!r} Hz/V is not positive")
    if not (numpy.isfinite(amplitude) and amplitude > 0):
        raise MeasurementError(f"ripple amplitude {amplitude!r} V is not positive")
    if not (harmonic >= 1 and fref > 0):
        raise MeasurementError("a sideband needs a harmonic from 1 and a positive fref")
    return 20 * math.log10(kv * amplitude / (2 * harmonic * fref))


def worst(values):
    """(key, value) of the highest of a dict of dBc values."""
    if not values:
        raise MeasurementError("no sidebands")
    for key, value in values.items():
        if not numpy.isfinite(value):
            raise MeasurementError(f"sideband {key} is not a number")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def gain(low, high):
    """df/dvctrl (Hz/V) from two (vctrl, frequency) points."""
    (v0, f0), (v1, f1) = sorted([low, high])
    if not v1 > v0:
        raise MeasurementError("the ring's gain needs two distinct vctrl")
    if not (f0 > 0 and f1 > 0):
        raise MeasurementError("the ring stalled at a gain point")
    kv = (f1 - f0) / (v1 - v0)
    if not kv > 0:
        raise MeasurementError(f"ring gain {kv:.3g} Hz/V is not positive")
    return kv


def zero_drift(runs):
    """Lag where the drift crosses zero and the harmonics there, by a straight line through
    two runs, each (lag, drift, harmonics)."""
    (lag0, drift0, h0), (lag1, drift1, h1) = sorted(runs, key=lambda run: run[0])
    if not lag1 > lag0:
        raise MeasurementError("the two runs need distinct lags")
    if not drift1 > drift0:
        raise MeasurementError("a later fb does not give more up charge")
    share = -drift0 / (drift1 - drift0)
    if not -1 <= share <= 2:
        raise MeasurementError(f"zero drift lies {share:.2f} of the step from the first run")
    return lag0 + share * (lag1 - lag0), numpy.asarray(h0) + share * (numpy.asarray(h1) - numpy.asarray(h0))


def transfer(frequency, ratio, harmonics=HARMONICS, fref=FREF):
    """|H(0)| and each |H(k fref)| / |H(0)| of a complex transfer, interpolated on a log
    scale, the first point taken as DC."""
    frequency = numpy.asarray(frequency, dtype=float)
    ratio = numpy.asarray(ratio)
    if frequency.ndim != 1 or frequency.shape != ratio.shape or frequency.size < 2:
        raise MeasurementError("frequency and transfer must be equal arrays")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(ratio))):
        raise MeasurementError("transfer holds a value that is not a number")
    if numpy.any(numpy.diff(frequency) <= 0) or not 0 < frequency[0] <= fref / 100:
        raise MeasurementError("the sweep must rise from well below fref")
    magnitude = numpy.abs(ratio)
    if not magnitude[0] > 0:
        raise MeasurementError("the transfer is zero at its first point")
    result = {}
    for k in harmonics:
        if not frequency[0] < k * fref <= frequency[-1]:
            raise MeasurementError(f"{k * fref / 1e6:g} MHz is outside the sweep")
        result[k] = float(numpy.interp(math.log10(k * fref), numpy.log10(frequency), magnitude) / magnitude[0])
    return float(magnitude[0]), result


# DECKS

def clock(name, vdd, delay, cycles):
    """A 40 MHz clock through the detector's source impedance, rising at delay."""
    period = 1 / FREF
    edge = characterise.EDGE
    return "\n".join([
        f"v{name} {name}_src 0 pulse(0 {vdd} {delay:.6e} {edge} {edge} {period / 2 - edge:.6e} {period:.6e} {cycles})",
        f"r{name} {name}_src {name} {characterise.SOURCE_OHM}"])


def lock_deck(env, band, vctrl, lag, size, stop):
    """Bias, detector, pump at code 1, filter and regulator in lock at vctrl, fb lag behind ref
    at the detector's inputs, vs loaded by psr's ring stand-in."""
    levels = {"hold": 0, "icp0": ICP_CODE & 1, "icp1": ICP_CODE >> 1 & 1}
    # fb's wire delays its ramp by R C at the detector, so its source leads by that much
    delay = FIRST_EDGE + lag - characterise.SOURCE_OHM * FB_WIRE
    return "\n".join([
        f"vvdd vdd 0 {env.vdd}",
        psr.levels(env, band),
        *(f"r{name} {'vdd' if value else 0} {name} 1k" for name, value in levels.items()),
        clock("ref", env.vdd, FIRST_EDGE, CYCLES),
        clock("fb", env.vdd, delay, CYCLES),
        f"cw_fb fb 0 {FB_WIRE}",
        "xbias vdd 0 pd ib_cp ib_reg vmid bias",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb ib_cp icp0 icp1 hold vmid vctrl c1 cp",
        "xlpf vctrl c1 0 lpf",
        "xregulator vdd 0 pd ib_reg vctrl band0 band1 band2 vs regulator",
        f"cw_vctrl vctrl 0 {VCTRL_WIRE}",
        psr.load(size),
        f".ic v(vctrl)={vctrl:.6f} v(c1)={vctrl:.6f} " + characterise.IDLE_LATCHES.format(pfd="xpfd", vdd=env.vdd),
        f".options {OPTIONS}",
        f".tran 1p {stop:.6e} 0 {MAX_STEP}",
        ".save v(ref) v(fb) v(vctrl) v(vs)"])


# RUNS

def lock_run(env, name, band, vctrl, lag, size):
    """fb lag at the detector, drift and ripple harmonics of vctrl and vs from one lock run."""
    stop = FIRST_EDGE + CYCLES / FREF
    data = spice.run(env, name, lock_deck(env, band, vctrl, lag, size, stop),
                     ["v(ref)", "v(fb)", "v(vctrl)", "v(vs)"])
    t = data["time"]
    wave.written_end(t, stop)
    ref = wave.crossings(t, data["v(ref)"], env.vdd / 2)
    fb = wave.crossings(t, data["v(fb)"], env.vdd / 2)
    if ref.size != CYCLES or fb.size != CYCLES:
        raise MeasurementError(f"{ref.size} ref and {fb.size} fb edges in {name}, {CYCLES} sent")
    start = ref[-READ_CYCLES] - (1 - READ_PHASE) / FREF
    control, drift = ripple(t, data["v(vctrl)"], start, READ_CYCLES)
    settled(control)
    supply, _ = ripple(t, data["v(vs)"], start, READ_CYCLES)
    return {"lag": float(numpy.mean(fb - ref)), "drift": drift,
            "harmonics": numpy.array([control.mean(axis=0), supply.mean(axis=0)])}


def regulator_transfer(env, point, size):
    """vs over vctrl of the regulator with psr's ring stand-in at the lock point."""
    body = "\n".join([psr.regulator(env, point["vctrl"], vctrl_ac=1), psr.levels(env, point["band"]),
                      psr.load(size), f".ac dec {AC_PER_DECADE} {AC_START} {AC_STOP}"])
    data = spice.run(env, "regulator", body, ["vr(vs)", "vi(vs)", "vr(vctrl)", "vi(vctrl)"])
    ratio = (data["vr(vs)"] + 1j * data["vi(vs)"]) / (data["vr(vctrl)"] + 1j * data["vi(vctrl)"])
    return transfer(data["frequency"], ratio)


def ring_gain(rings, band, vctrl):
    sides = [rings.point(band, vctrl + step) for step in (-KV_STEP, KV_STEP)]
    return gain(*((side["vctrl"], side["frequency"]) for side in sides))


# BENCH

def main():
    env = spice.Environment()
    before = spice.cpu_seconds()

    rings = psr.Ring(env)
    band, start = rings.searched_band(TARGET)
    point = rings.operating_point(TARGET, band, start, psr.GAIN_MIDDLE)
    size = psr.size_load(point, rings.calibration)
    vctrl = point["vctrl"]

    # Two jobs at a time: the ring's gain points beside the detector and lock runs.
    with ThreadPoolExecutor(2) as pool:
        kv = pool.submit(ring_gain, rings, band, vctrl)
        near = characterise.near_lock(env, vctrl)
        runs = [pool.submit(lock_run, env, f"lock{index}", band, vctrl, near["offset"] + step, size)
                for index, step in enumerate((-LAG_STEP, LAG_STEP))]
        response = pool.submit(regulator_transfer, env, point, size)
        kv, runs, (dc, response) = kv.result(), [run.result() for run in runs], response.result()

    # near_lock's held runs put fb 0.7 to 2.6 ps from the lag at which vctrl stops drifting
    # here, and at tt each ps moved the first harmonic by about 1.3 uV. The two lock runs
    # therefore bracket the offset and are read where their drift crosses zero.
    lag, (control, supply) = zero_drift([(run["lag"], run["drift"], run["harmonics"]) for run in runs])
    amplitudes = {k: float(abs(value)) for k, value in zip(HARMONICS, control)}
    flat = {k: sideband_dbc(kv, amplitudes[k], k) for k in HARMONICS}
    shaped = {k: sideband_dbc(kv, amplitudes[k] * response[k], k) for k in HARMONICS}
    worst_k, spur = worst(shaped)
    flat_k, spur_flat = worst(flat)

    # the regulator's .ac against vs over vctrl in the lock runs, at the harmonic that counts
    index = HARMONICS.index(worst_k)
    in_lock = abs(supply[index] / control[index]) / dc
    if abs(20 * math.log10(in_lock / response[worst_k])) > AGREEMENT_DB:
        raise MeasurementError(f"vs over vctrl at {worst_k * FREF / 1e6:g} MHz is {in_lock:.3g} in lock "
                               f"and {response[worst_k]:.3g} in the .ac run")

    spice.figure("spur_dbc", spur)
    spice.figure("spur_flat_dbc", spur_flat)
    spice.figure("spur_harmonic", worst_k)
    spice.figure("spur_flat_harmonic", flat_k)
    for k in HARMONICS:
        spice.figure(f"ripple_uv_{k}", amplitudes[k] * 1e6)
        spice.figure(f"sideband_dbc_{k}", shaped[k])
        spice.figure(f"sideband_flat_dbc_{k}", flat[k])
        spice.figure(f"regulator_{k}", response[k])
    spice.figure("regulator_in_lock", in_lock)
    spice.figure("ripple_uv", amplitudes[1] * 1e6)
    spice.figure("kv_mhz_per_v", kv / 1e6)
    spice.figure("vctrl", vctrl)
    spice.figure("band", band)
    spice.figure("offset_ps", lag * 1e12)
    spice.figure("near_lock_offset_ps", near["offset"] * 1e12)
    for index, run in enumerate(runs):
        spice.figure(f"lag_ps_{index}", run["lag"] * 1e12)
        spice.figure(f"drift_uv_per_cycle_{index}", run["drift"] / FREF * 1e6)
    spice.figure("ring_runs", rings.count)
    spice.figure("cpu_s", spice.cpu_seconds() - before)


if __name__ == "__main__":
    sys.exit(main())
