#!/usr/bin/env python3
import resource
import sys

import numpy

from benchlib import pumprange, spice, tuning, wave
from benchlib.characterise import DIVIDES, FREF, candidate_bands, searched_band
from benchlib.wave import MeasurementError

BANDS = range(8)
G_LOW, G_HIGH = 0.14, 0.30
STEP = 0.1               # V between tuning points
STAGES = 8               # rounds of added tuning points
FINE = 0.5e-3            # V, spacing at which Kn is read off the interpolated curve
STALL_STEP = 0.025       # V, width of a stall bracket
STALL_ROUNDS = 12
JOBS = 2
LEAST_CYCLES = 3


# MEASUREMENT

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


def check_sweep(vctrl, frequency):
    """vctrl and frequency as arrays, rising vctrl, no negative or unknown value."""
    vctrl = numpy.asarray(vctrl, dtype=float)
    frequency = numpy.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 3:
        raise MeasurementError("a sweep needs equal 1-D vctrl and frequency of three points or more")
    if not (numpy.all(numpy.isfinite(vctrl)) and numpy.all(numpy.isfinite(frequency))):
        raise MeasurementError("sweep holds a value that is not a number")
    if numpy.any(numpy.diff(vctrl) <= 0):
        raise MeasurementError("vctrl must rise through the sweep")
    if numpy.any(frequency < 0):
        raise MeasurementError("a frequency is negative")
    return vctrl, frequency


def stretches(frequency):
    """Index ranges (first, last) of the runs of running points."""
    running = numpy.asarray(frequency) > 0
    found, first = [], None
    for k, on in enumerate(running):
        if on and first is None:
            first = k
        if not on and first is not None:
            found.append((first, k - 1))
            first = None
    if first is not None:
        found.append((first, len(running) - 1))
    return found


def midpoint_gains(vctrl, frequency):
    """Kn = d(ln f)/d(vctrl) at the middle of every interval of one running stretch.

    Each comes from the cubic through the four points around its interval (fewer
    in a stretch of three), read at the middle, where the cubic's slope is most
    accurate.
    """
    vctrl, frequency = check_sweep(vctrl, frequency)
    if numpy.any(frequency <= 0):
        raise MeasurementError("a tuning curve holds running points only")
    logs = numpy.log(frequency)
    count = min(4, vctrl.size)
    middles = (vctrl[:-1] + vctrl[1:]) / 2
    gains = numpy.empty(middles.size)
    for k, middle in enumerate(middles):
        first = int(numpy.clip(k - 1, 0, vctrl.size - count))
        fit = numpy.polynomial.Polynomial.fit(vctrl[first:first + count], logs[first:first + count],
                                              count - 1)
        gains[k] = fit.deriv()(middle)
    return middles, gains


def gain_at(middles, gains, levels):
    """Kn at levels from the midpoint values: 1/Kn is linear between them, and is
    carried on straight past the end midpoints. Where Kn is not positive on either
    side, Kn itself is interpolated."""
    middles = numpy.asarray(middles, dtype=float)
    gains = numpy.asarray(gains, dtype=float)
    levels = numpy.atleast_1d(numpy.asarray(levels, dtype=float))
    if middles.size < 2:
        raise MeasurementError("two midpoints or more are needed")
    index = numpy.clip(numpy.searchsorted(middles, levels) - 1, 0, middles.size - 2)
    left, right = middles[index], middles[index + 1]
    share = (levels - left) / (right - left)
    k_left, k_right = gains[index], gains[index + 1]
    positive = (k_left > 0) & (k_right > 0)
    inverse = (1 - share) / numpy.where(positive, k_left, 1) + share / numpy.where(positive, k_right, 1)
    straight = k_left * (1 - share) + k_right * share
    with numpy.errstate(divide="ignore"):
        return numpy.where(positive & (inverse > 0), 1 / inverse, straight)


def tuning_curve(vctrl, frequency, levels):
    """ln f and Kn at levels inside one running stretch of three points or more.

    ln f is the cubic through the four nearest points; Kn comes from the midpoint
    values.
    """
    vctrl, frequency = check_sweep(vctrl, frequency)
    levels = numpy.atleast_1d(numpy.asarray(levels, dtype=float))
    if numpy.any(levels < vctrl[0] - 1e-12) or numpy.any(levels > vctrl[-1] + 1e-12):
        raise MeasurementError("levels lie outside the sweep")
    middles, gains = midpoint_gains(vctrl, frequency)
    logs = numpy.log(frequency)
    count = min(4, vctrl.size)
    values = numpy.empty(levels.size)
    for k, level in enumerate(levels):
        first = int(numpy.clip(numpy.searchsorted(vctrl, level) - 2, 0, vctrl.size - count))
        fit = numpy.polynomial.Polynomial.fit(vctrl[first:first + count], logs[first:first + count],
                                              count - 1)
        values[k] = fit(level)
    return values, gain_at(middles, gains, levels)


class Span:
    """Usable span of one band: vctrl ends, frequencies at them, and whether an end
    rests on the last measured point, where the window may go on beyond it."""

    def __init__(self, low, high, f_low, f_high, open_low, open_high):
        self.low, self.high = low, high
        self.f_low, self.f_high = f_low, f_high
        self.open_low, self.open_high = open_low, open_high

    def width(self):
        return self.high - self.low


def usable_span(vctrl, frequency, kn_low, kn_high, control_low, control_high, fine=FINE):
    """Widest range of vctrl inside the control range over which the ring runs and
    kn_low <= Kn <= kn_high. None when there is none."""
    vctrl, frequency = check_sweep(vctrl, frequency)
    if not 0 < kn_low < kn_high:
        raise MeasurementError("the Kn limits must be positive and rising")
    if not control_low < control_high:
        raise MeasurementError("the control range is empty")
    best = None
    for first, last in stretches(frequency):
        if last - first < 2:
            continue
        x, f = vctrl[first:last + 1], frequency[first:last + 1]
        start, stop = max(x[0], control_low), min(x[-1], control_high)
        if stop <= start:
            continue
        count = max(2, int(numpy.ceil((stop - start) / fine)) + 1)
        levels = numpy.linspace(start, stop, count)
        gains = gain_at(*midpoint_gains(x, f), levels)
        inside = (gains >= kn_low) & (gains <= kn_high)
        for a, b in stretches(inside.astype(float)):
            low, high = levels[a], levels[b]
            if a > 0:
                low = edge(levels[a - 1], levels[a], gains[a - 1], gains[a], kn_low, kn_high)
            if b < count - 1:
                high = edge(levels[b + 1], levels[b], gains[b + 1], gains[b], kn_low, kn_high)
            if best is not None and high - low <= best.width():
                continue
            ends, _ = tuning_curve(x, f, [low, high])
            best = Span(float(low), float(high), float(numpy.exp(ends[0])), float(numpy.exp(ends[1])),
                        a == 0 and start == x[0] and start > control_low,
                        b == count - 1 and stop == x[-1] and stop < control_high)
    return best


def edge(v_out, v_in, k_out, k_in, kn_low, kn_high):
    """Where Kn crosses the limit it breaks between an outside and an inside level."""
    limit = kn_high if max(k_out, k_in) > kn_high else kn_low
    if k_in == k_out:
        return v_in
    share = (limit - k_out) / (k_in - k_out)
    return v_out + min(max(share, 0.0), 1.0) * (v_in - v_out)


def overlap_pct(lower, upper):
    """Shared span of two bands as a share of the narrower span, in %; negative for a gap."""
    spans = []
    for band in (lower, upper):
        if len(band) != 2 or not numpy.all(numpy.isfinite(band)):
            raise MeasurementError(f"band {band!r} is not a pair of numbers")
        low, high = band
        if not 0 < low < high:
            raise MeasurementError(f"band {band!r} does not rise from a running ring")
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


def gain_limits(up, dn, resistance, g_low=G_LOW, g_high=G_HIGH):
    """Kn limits that keep G = Icp R Kn inside the window for both pump currents."""
    values = numpy.array([up, dn, resistance], dtype=float)
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise MeasurementError("pump currents and R must be positive")
    return g_low / (min(up, dn) * resistance), g_high / (max(up, dn) * resistance)


def stall_bracket(vctrl, frequency):
    """(stalled, running) levels around the stall below the band's lowest running point.

    Either side is None while no point has been found there.
    """
    vctrl = numpy.asarray(vctrl, dtype=float)
    frequency = numpy.asarray(frequency, dtype=float)
    running = vctrl[frequency > 0]
    if running.size == 0:
        return None, None
    lowest = running.min()
    stalled = vctrl[(frequency == 0) & (vctrl < lowest)]
    return (float(stalled.max()) if stalled.size else None), float(lowest)


# SEARCH AT VMID

def lock_level(vctrl, frequency, target, fine=FINE):
    """vctrl at which the band's tuning curve reaches target, read off the cubic of ln f.
    None when no running stretch of three points or more holds target."""
    vctrl, frequency = check_sweep(vctrl, frequency)
    if not target > 0:
        raise MeasurementError("the target must be positive")
    for first, last in stretches(frequency):
        if last - first < 2:
            continue
        x, f = vctrl[first:last + 1], frequency[first:last + 1]
        if not f[0] <= target <= f[-1]:
            continue
        if numpy.any(numpy.diff(f) <= 0):
            raise MeasurementError("the ring does not speed up with vctrl")
        k = min(int(numpy.searchsorted(f, target, side="right")) - 1, f.size - 2)
        levels = numpy.linspace(x[k], x[k + 1], max(2, int(numpy.ceil((x[k + 1] - x[k]) / fine)) + 1))
        logs, _ = tuning_curve(x, f, levels)
        if numpy.any(numpy.diff(logs) <= 0):
            raise MeasurementError("the tuning curve folds between two points")
        return float(numpy.interp(numpy.log(target), logs, levels))
    return None


def span_margin(lock, low, high):
    """Distance of lock from the nearer end of the span [low, high], negative outside it."""
    values = numpy.array([lock, low, high], dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("lock level and span ends must be numbers")
    if not low < high:
        raise MeasurementError(f"span {low:g} to {high:g} V is empty")
    return float(min(lock - low, high - lock))


def search_margins(at_vmid, curves, spans, divides=DIVIDES, fref=FREF):
    """For every N: the band the search at vmid picks, and the smallest span margin of the
    bands it can end in (the count of 32 may read either way near a window edge).

    at_vmid holds each band's frequency at vmid (0 when stalled), curves each band's
    (vctrl, frequency) sweep and spans each band's usable span (low, high) or None.
    Returns {N: (band, lock, margin)}, lock and margin in V from the worst band.
    """
    rows = {}
    for n in divides:
        target = n * fref
        worst = None
        for band in candidate_bands(at_vmid, target):
            if spans[band] is None:
                raise MeasurementError(f"N = {n}: band {band} has no usable span")
            lock = lock_level(*curves[band], target)
            if lock is None:
                raise MeasurementError(f"N = {n}: band {band} does not reach "
                                       f"{target / 1e6:g} MHz in its sweep")
            margin = span_margin(lock, *spans[band])
            if worst is None or margin < worst[1]:
                worst = (lock, margin)
        rows[n] = (searched_band(at_vmid, target), *worst)
    return rows


def smallest_margin(rows):
    """Smallest margin over N, and its N."""
    if not rows:
        raise MeasurementError("no divide ratios")
    n = min(rows, key=lambda key: rows[key][2])
    return rows[n][2], n


# SWEEP

def next_levels(vctrl, frequency, kn_low, kn_high, control, step=STEP):
    """Levels to add to a band's sweep so that the window's ends are bracketed."""
    vctrl = numpy.asarray(vctrl, dtype=float)
    frequency = numpy.asarray(frequency, dtype=float)
    order = numpy.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    running = frequency > 0
    if not running.any():
        return [round(min(vctrl[-1] + step, control.high), 6)] if vctrl[-1] < control.high else []

    wanted = []
    first, last = numpy.nonzero(running)[0][[0, -1]]
    if last - first < 2:
        # too few running points for a curve: grow the stretch on both sides
        gains = None
    else:
        _, gains = tuning_curve(vctrl[first:last + 1], frequency[first:last + 1],
                                [vctrl[first], vctrl[last]])

    # LOW SIDE
    if gains is None or gains[0] <= kn_high:
        if first > 0 and not running[first - 1]:
            if vctrl[first] - vctrl[first - 1] > 2 * FINE:
                wanted.append((vctrl[first] + vctrl[first - 1]) / 2)
        elif vctrl[first] > control.low:
            wanted.append(max(vctrl[first] - step, control.low))

    # HIGH SIDE
    if gains is None or gains[1] >= kn_low:
        if last < vctrl.size - 1 and not running[last + 1]:
            if vctrl[last + 1] - vctrl[last] > 2 * FINE:
                wanted.append((vctrl[last] + vctrl[last + 1]) / 2)
        elif vctrl[last] < control.high:
            wanted.append(min(vctrl[last] + step, control.high))
    return [round(float(v), 6) for v in wanted]


def sweep_bands(sweep, control, kn_low, kn_high):
    """Tuning points of every band, added in rounds until each window edge is bracketed."""
    measured = {band: {} for band in BANDS}
    wanted = {band: [round(control.vmid + k * STEP, 6) for k in (-1, 0, 1)] for band in BANDS}
    for _ in range(STAGES):
        requests = [(band, v) for band in BANDS for v in wanted[band] if v not in measured[band]]
        if not requests:
            return measured
        for result in sweep.points(requests):
            measured[result["band"]][round(result["vctrl"], 6)] = result
        for band in BANDS:
            wanted[band] = next_levels(*band_sweep(measured[band]), kn_low, kn_high, control)
    raise MeasurementError(f"window edges still open after {STAGES} rounds of tuning points")


def stall_start(vctrl, frequency, slowest=tuning.SLOWEST):
    """First stall probe: where the curve through the two lowest running points falls
    to the slowest frequency that counts as running.

    1/Kn is carried on straight, which makes the curve a power of (vctrl - v0).
    """
    vctrl, frequency = numpy.asarray(vctrl, dtype=float), numpy.asarray(frequency, dtype=float)
    levels, running = running_around(vctrl, frequency, vctrl[frequency > 0].min())
    _, gains = tuning_curve(levels, running, levels[:2])
    inverse = 1 / gains
    if not inverse[1] > inverse[0] > 0 or running[0] <= slowest:
        return levels[0] - 4 * STALL_STEP
    power = (levels[1] - levels[0]) / (inverse[1] - inverse[0])
    zero = levels[0] - inverse[0] * power
    return zero + (levels[0] - zero) * (slowest / running[0]) ** (1 / power)


def next_probe(levels, frequency, start):
    """Next stall probe of a band, or None once the bracket is STALL_STEP wide."""
    stalled, running = stall_bracket(levels, frequency)
    if running is None:
        return None
    if stalled is None:
        probed = any(f > 0 and v < start + STALL_STEP for v, f in zip(levels, frequency))
        # the walk down doubles its step, because a hot ff ring runs 0.2 V below the estimate
        level = running - max(STALL_STEP, start - running) if probed else min(start, running - STALL_STEP)
    elif running - stalled <= STALL_STEP + 1e-9:
        return None
    elif running - stalled <= 2 * STALL_STEP + 1e-9 or running < start - 1e-9:
        level = (running + stalled) / 2
    else:
        level = stalled + STALL_STEP
    return round(max(level, 0.0), 6)


def find_stalls(sweep, measured):
    """Stall probes of every band: a walk from the first estimate, then halving."""
    probes = {band: {} for band in BANDS}
    starts = {}
    for band in BANDS:
        levels, frequency = band_sweep(measured[band])
        if numpy.count_nonzero(frequency > 0) >= 3:
            starts[band] = stall_start(levels, frequency)
    for _ in range(STALL_ROUNDS):
        requests = []
        for band in starts:
            levels, frequency = band_sweep(measured[band], probes[band])
            level = next_probe(levels, frequency, starts[band])
            if level is not None:
                requests.append((band, level))
        if not requests:
            return probes
        for (band, level), stalled in zip(requests, sweep.stalls(requests)):
            probes[band][level] = 0.0 if stalled else 1.0
    raise MeasurementError(f"stall brackets still wider than {STALL_STEP * 1e3:.0f} mV "
                           f"after {STALL_ROUNDS} rounds")


def band_sweep(points, probes=None):
    """Sorted levels and frequencies of one band, probes counted as running (1) or not (0)."""
    table = {level: point["frequency"] for level, point in points.items()}
    table.update(probes or {})
    levels = sorted(table)
    return numpy.array(levels), numpy.array([table[v] for v in levels])


# BENCH

def main():
    env = spice.Environment()
    control = pumprange.control_range(env)
    resistance = tuning.resistor(env, control.vmid)
    kn_low, kn_high = gain_limits(control.up, control.dn, resistance)

    spice.figure("vctrl_low", control.low)
    spice.figure("vctrl_high", control.high)
    spice.figure("vmid", control.vmid)
    spice.figure("icp_up_ua", control.up * 1e6)
    spice.figure("icp_dn_ua", control.dn * 1e6)
    spice.figure("r_ohm", resistance)
    spice.figure("kn_min", kn_low)
    spice.figure("kn_max", kn_high)

    sweep = tuning.Sweep(env, JOBS)
    measured = sweep_bands(sweep, control, kn_low, kn_high)
    probes = find_stalls(sweep, measured)
    rows = [(band, level, point["frequency"]) for band in BANDS
            for level, point in sorted(measured[band].items())]
    numpy.savetxt(env.folder / "tuning.txt", rows, header="band vctrl_v frequency_hz")

    spans, span_levels, empty = [], [], []
    for band in BANDS:
        levels, frequency = band_sweep(measured[band])
        stalled, running = stall_bracket(*band_sweep(measured[band], probes[band]))
        if stalled is not None:
            spice.figure(f"stall_v_b{band}", (stalled + running) / 2)
        vmid = round(control.vmid, 6)
        if vmid in measured[band] and measured[band][vmid]["frequency"] > 0:
            _, gains = tuning_curve(*running_around(levels, frequency, vmid), [vmid])
            spice.figure(f"f_vmid_mhz_b{band}", measured[band][vmid]["frequency"] / 1e6)
            spice.figure(f"kn_vmid_b{band}", gains[0])

        span = usable_span(levels, frequency, kn_low, kn_high, control.low, control.high)
        if span is None:
            print(f"band {band}: no usable span", file=sys.stderr)
            empty.append(band)
            spans.append(None)
            span_levels.append(None)
            continue
        if span.open_low or span.open_high:
            raise MeasurementError(f"band {band}: the usable span ends on the last point measured")
        with open(env.folder / "spans.txt", "a") as out:
            out.write(f"{band} {span.low:.6f} {span.high:.6f}\n")
        spice.figure(f"span_low_v_b{band}", span.low)
        spice.figure(f"span_high_v_b{band}", span.high)
        spice.figure(f"span_low_mhz_b{band}", span.f_low / 1e6)
        spice.figure(f"span_high_mhz_b{band}", span.f_high / 1e6)
        spans.append((span.f_low, span.f_high))
        span_levels.append(span)

    spice.figure("empty_bands", len(empty))
    found = [span for span in spans if span is not None]
    if found:
        lowest, highest = coverage(found)
        spice.figure("low_mhz", lowest / 1e6)
        spice.figure("high_mhz", highest / 1e6)
    if not empty:
        overlap, pair = smallest_overlap(spans)
        spice.figure("overlap_pct", overlap)
        spice.figure("overlap_band", pair)
    spice.figure("tuning_points", sum(len(measured[band]) for band in BANDS))
    spice.figure("stall_probes", sum(len(probes[band]) for band in BANDS))
    spice.figure("ring_runs", sweep.runs)

    # SEARCH AT VMID
    at_vmid = [measured[band][round(control.vmid, 6)]["frequency"] for band in BANDS]
    curves = {band: band_sweep(measured[band]) for band in BANDS}
    spans_v = {band: None if span is None else (span.low, span.high)
               for band, span in zip(BANDS, span_levels)}
    rows = search_margins(at_vmid, curves, spans_v)
    for n, (band, lock, margin) in rows.items():
        spice.figure(f"search_band_n{n}", band)
        spice.figure(f"lock_v_n{n}", lock)
        spice.figure(f"search_margin_mv_n{n}", 1e3 * margin)
    margin, n = smallest_margin(rows)
    spice.figure("search_span_margin_mv", 1e3 * margin)
    spice.figure("search_span_worst_n", n)

    spice.figure("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


def running_around(levels, frequency, level):
    """The running stretch of a sweep that holds level."""
    levels = numpy.asarray(levels, dtype=float)
    frequency = numpy.asarray(frequency, dtype=float)
    for first, last in stretches(frequency):
        if levels[first] <= level <= levels[last]:
            return levels[first:last + 1], frequency[first:last + 1]
    raise MeasurementError(f"the ring does not run at {level:g} V")


if __name__ == "__main__":
    main()
