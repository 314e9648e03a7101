import math
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy

from benchlib import spice, wave
from benchlib.wave import MeasurementError

CYCLE_POINTS = 50        # largest time step is a 50th of the expected period
SETTLE_CYCLES = 3        # ring cycles left out after the start
WINDOW_CYCLES = 2        # fewest whole cycles timed
SLOW_MARGIN = 0.93       # the run still holds the window at this share of the guess
RUN_MARGIN = 0.4         # cycles run beyond the window
FAST_MARGIN = 1.25       # a ring this much above the guess is rerun with a finer step
SWING = 0.2              # share of vs the differential phase must pass either side of 0
SLOWEST = 20e6           # Hz; a ring that can't run this fast counts as stalled
PROBE_POINTS = 20        # time steps a cycle at SLOWEST in a stall probe
PROBE_CYCLES = 2         # cycles a running ring completes in a probe
FIRST_GUESS = 600e6      # Hz, for a point with no neighbour
FIRST_GAIN = 2.5         # 1/V, d(ln f)/d(vctrl) for a point with one neighbour
BAND_STEP = 1.09         # frequency ratio of adjacent bands, for a band's first point
LEAST_GAIN = 1.0         # 1/V, least d(ln f)/d(vs) assumed when judging settling
TOLERANCE = 1e-3         # frequency error left by vs still settling
NOISE = 20e-6            # V, cycle-to-cycle spread of the mean vs in a settled run
RATIO_LIMIT = 0.9        # slowest geometric decay of vs that is extrapolated
LIFT_LIMIT = 0.02        # V, largest start offset that cancels the ring's start
RUNS = 4                 # short transients a point may take before its long run
LONG_SETTLE = 60e-9      # s before the window of a point's long run
PHASES = [f"v(p{k})" for k in range(8)]
COMMON = 0.55            # share of vdd about vmid, where sweeps start and R is measured

R_SWEEP = 0.1            # V either side of the level across the filter resistor
R_STEPS = 4


# MEASUREMENT

def rising_edges(t, signal, swing, low=None):
    """Rising zero crossings of signal, each after it has been below -swing.

    low says whether the signal starts low, by default when it starts under
    +swing; a ring released from the kick then gives its first edge at once.
    """
    t = numpy.asarray(t, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if not swing > 0:
        raise MeasurementError("the swing must be positive")
    edges = []
    low = bool(signal[0] < swing) if low is None else low
    rise = t[0] if low else None
    for k in range(1, t.size):
        if low:
            if signal[k - 1] < 0 <= signal[k]:
                share = -signal[k - 1] / (signal[k] - signal[k - 1])
                rise = t[k - 1] + share * (t[k] - t[k - 1])
            if signal[k] > swing:
                edges.append(rise)
                low, rise = False, None
        elif signal[k] < -swing:
            low = True
    return numpy.array(edges)


def cycles(t, phase, vs, current, swing, low=None):
    """Start, stop, mean vs and mean current of every whole cycle of phase."""
    t, phase, vs, current = (numpy.asarray(x, dtype=float) for x in (t, phase, vs, current))
    if t.ndim != 1 or t.size < 2 or any(x.shape != t.shape for x in (phase, vs, current)):
        raise MeasurementError("time and signals must be equal 1-D arrays")
    if not all(numpy.all(numpy.isfinite(x)) for x in (t, phase, vs, current)):
        raise MeasurementError("waveform holds a value that is not a number")
    edges = rising_edges(t, phase, swing, low)
    return [(start, stop, wave.mean(t, vs, start, stop), wave.mean(t, current, start, stop))
            for start, stop in zip(edges[:-1], edges[1:])]


def settling(levels, noise=NOISE, ratio_limit=RATIO_LIMIT):
    """Settled level of per-cycle means that decay geometrically, and the decay per cycle.

    Both come from the last three values. The ratio is 0 where they are settled
    within noise, and the level is None where they are not one geometric decay
    (growing, ringing or too slow to carry on).
    """
    levels = numpy.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or not numpy.all(numpy.isfinite(levels)):
        raise MeasurementError("three finite levels or more are needed")
    first, second = levels[-2] - levels[-3], levels[-1] - levels[-2]
    if abs(second) <= noise and abs(first) <= 2 * noise:
        return float(levels[-1]), 0.0
    ratio = second / first if first else -1.0
    if not 0 < ratio < ratio_limit:
        return None, None
    return float(levels[-1] + second * ratio / (1 - ratio)), float(ratio)


def start_lift(levels, vs_start, settled, ratio):
    """Start value of vs, less its settled level, that cancels the decay seen after the first cycle.

    The ring's first cycle draws a charge of its own, so vs settles from a start
    that differs from vs_start. The decay from the second cycle on is carried back
    to the start and taken off.
    """
    amplitude = levels[1] - settled
    if ratio:
        amplitude /= ratio ** 1.5
    return float(numpy.clip(vs_start - settled - amplitude, -LIFT_LIMIT, LIFT_LIMIT))


def window(table, settle=SETTLE_CYCLES, least=WINDOW_CYCLES):
    """Frequency, vs and current over every whole cycle after settle cycles."""
    if len(table) < settle + least:
        return None
    timed = table[settle:]
    start, stop = timed[0][0], timed[-1][1]
    lengths = numpy.array([c[1] - c[0] for c in timed])
    return {"frequency": len(timed) / (stop - start),
            "vs": float(numpy.sum(lengths * [c[2] for c in timed]) / numpy.sum(lengths)),
            "current": float(numpy.sum(lengths * [c[3] for c in timed]) / numpy.sum(lengths))}


def operating_point(log):
    """Node voltages of the initial transient solution that ngspice prints in its log."""
    nodes, inside = {}, False
    for line in log.splitlines():
        if line.startswith("Initial Transient Solution"):
            inside = True
            continue
        if not inside:
            continue
        fields = line.split()
        if fields and (fields[0] == "Reference" or fields[0].startswith("No.")):
            break
        if len(fields) != 2 or "#" in fields[0]:
            continue
        try:
            nodes[fields[0]] = float(fields[1])
        except ValueError:
            continue
    return nodes


def order(levels, start):
    """Levels from the one nearest start upwards, then the rest downwards."""
    levels = sorted(levels)
    if not levels:
        return []
    first = min(range(len(levels)), key=lambda k: abs(levels[k] - start))
    return levels[first:] + levels[:first][::-1]


# DECKS

def deck(env, band, vctrl, vs_start, step, stop, snapshot=None, guess=None):
    vdd = env.vdd
    if snapshot is None:
        # kick falls at once: held longer, its crowbar current pulls vs off the start value
        kick = f"pwl(0 {vdd} 20p 0)"
        start = f".ic v(vs)={vs_start:.5f}"
    else:
        kick = "0"
        start = f".ic v(vs)={vs_start:.5f} " + " ".join(
            f"v(p{k})={share * vs_start:.5f}" for k, share in enumerate(snapshot))
    lines = [
        "* SUPPLY AND CONTROLS",
        f"Vdd vdd 0 {vdd}",
        "Rpd 0 pd 1k",
        f"Vctrl vctrl_source 0 {vctrl:.6f}",
        "Rctrl vctrl_source vctrl 1k",
        "Cw_vctrl vctrl 0 15f",
        f"Vkick kick_source 0 {kick}",
        "Rkick kick_source kick 1k",
        "Vib_cp vdd ib_cp 0",
    ]
    for bit in range(3):
        lines += [f"Vband{bit} band{bit}_source 0 {vdd * ((band >> bit) & 1)}",
                  f"Rband{bit} band{bit}_source band{bit} 1k"]
    lines += [
        "",
        "* BIAS, REGULATOR AND RING",
        "Xbias vdd 0 pd ib_cp ib_reg vmid bias",
        "Xregulator vdd 0 pd ib_reg vctrl band0 band1 band2 vs regulator",
        "Vring vs ring_vs 0",
        "Xring ring_vs 0 band0 band1 band2 kick p0 p1 p2 p3 p4 p5 p6 p7 ring_core",
        "",
        "* PHASE BUFFERS (their loads are left out: spice.buffered_phases)",
        spice.buffered_phases(),
        "",
        # A 10 Gohm shunt on every node, first put in for the prescaler's floating
        # nodes when this deck carried the buffers' loads; it draws under 0.2 nA.
        ".options method=trap klu rshunt=1e10",
        start,
        *nodeset(guess, {"vs"} | ({f"p{k}" for k in range(8)} if snapshot is not None else set())),
        f".tran {step:g} {stop:g} 0 {step:g}",
        ".save " + " ".join(PHASES) + " v(vs) i(vring)",
    ]
    return "\n".join(lines)


def nodeset(guess, skip):
    """.nodeset lines from an earlier operating point, leaving out the nodes set by .ic.

    With the prescaler in the deck the operating point took up to 1800 iterations of
    gmin stepping from nothing, and a handful from a neighbour's.
    """
    if not guess:
        return []
    values = [f"v({node})={value:.6g}" for node, value in sorted(guess.items()) if node not in skip]
    return [".nodeset " + " ".join(values[k:k + 8]) for k in range(0, len(values), 8)]


# RUNS

class Sweep:
    """Ring points at one corner, each started from what its neighbours gave."""

    def __init__(self, env, jobs=2):
        self.env = env
        self.jobs = max(1, int(jobs))
        self.done = []
        self.operating = []
        self.lock = threading.Lock()
        self.count = 0
        self.runs = 0

    def points(self, requests):
        """Frequency, vs and current for each (band, vctrl), in the order asked.

        A band's points run in turn, from the one nearest vmid upwards and then
        downwards, so that the kick starts the first one where it can.
        """
        requests = self.check(requests)
        results = {}

        def run_band(band, start):
            for vctrl in order({v for b, v in requests if b == band}, COMMON * self.env.vdd):
                if (band, vctrl) not in results:
                    results[band, vctrl] = self.add(self.simulate(band, vctrl, start))

        bands = sorted({band for band, _ in requests})
        if bands and not self.done:
            first = bands[0]
            vctrl = order({v for b, v in requests if b == first}, COMMON * self.env.vdd)[0]
            results[first, vctrl] = self.add(self.simulate(first, vctrl, (0, 0)))
        self.in_turns(bands, run_band)
        keys = ("band", "vctrl", "frequency", "vs", "current")
        return [{key: results[request][key] for key in keys} for request in requests]

    def stalls(self, requests):
        """Whether the ring stalls at each (band, vctrl): True where it can't run at SLOWEST.

        A probe only counts cycles, so its step is coarse and its frequency is not kept.
        """
        requests = self.check(requests)
        results = {}

        def run_band(band, start):
            for vctrl in sorted({v for b, v in requests if b == band}, reverse=True):
                _, vs_start, _, _, _ = self.predict(band, vctrl, start)
                step = float(f"{1 / (PROBE_POINTS * SLOWEST):.4g}")
                stop = float(f"{(PROBE_CYCLES + RUN_MARGIN) / SLOWEST:.4g}")
                data = self.run(band, vctrl, deck(self.env, band, vctrl, vs_start, step, stop,
                                                  guess=self.guess(band, start)), stop, "probe")
                table = cycles(data["time"], data["v(p0)"] - data["v(p4)"], data["v(vs)"],
                               data["i(vring)"], SWING * abs(vs_start), low=True)
                results[band, vctrl] = len(table) < PROBE_CYCLES

        self.in_turns(sorted({band for band, _ in requests}), run_band)
        return [results[request] for request in requests]

    def in_turns(self, bands, work):
        """work(band, start) for every band: the first alone, the rest jobs at a time.

        start counts the points and operating points that were known when the group
        began. A band sees only those and its own, never a partner's run in progress,
        so that the results do not hang on which thread finishes first. The first
        band runs alone because the others take the shape of their curves from it.
        """
        groups = [bands[:1]] + [bands[k:k + self.jobs] for k in range(1, len(bands), self.jobs)]
        for group in groups:
            if not group:
                continue
            start = (len(self.done), len(self.operating))
            with ThreadPoolExecutor(len(group)) as pool:
                list(pool.map(lambda band: work(band, start), group))

    def check(self, requests):
        requests = [(int(band), float(vctrl)) for band, vctrl in requests]
        for band, vctrl in requests:
            if not 0 <= band <= 7 or not numpy.isfinite(vctrl) or not 0 <= vctrl <= self.env.vdd:
                raise MeasurementError(f"no such point: band {band}, vctrl {vctrl}")
        return requests

    def add(self, result):
        with self.lock:
            self.done.append(result)
        return result

    def run(self, band, vctrl, body, stop, kind="ring"):
        with self.lock:
            self.count += 1
            self.runs += 1
            name = f"{kind}{self.count:03d}_b{band}_{vctrl * 1e3:.0f}mv"
        data = spice.run(self.env, name, body, PHASES + ["v(vs)", "i(vring)"], core=False)
        wave.written_end(data["time"], stop)
        found = operating_point((self.env.folder / name / "deck.log").read_text(errors="replace"))
        if found:
            with self.lock:
                self.operating.append((band, found))
        return data

    def visible(self, band, start):
        """Points known to a band: those before its group began, and its own."""
        with self.lock:
            return self.done[:start[0]] + [p for p in self.done[start[0]:] if p["band"] == band]

    def guess(self, band, start):
        """The band's last operating point, or the last of the nearest band known to it."""
        with self.lock:
            own = [point for other, point in self.operating if other == band]
            if own:
                return own[-1]
            known = self.operating[:start[1]]
        if not known:
            return None
        nearest = min(abs(other - band) for other, _ in known)
        return [point for other, point in known if abs(other - band) == nearest][-1]

    def predict(self, band, vctrl, start=None):
        """Start of a point from the running points already known: the expected
        frequency, vs at the start, d(ln f)/d(vctrl), settling cycles and a phase
        snapshot.

        The band's nearest point is carried over by the change that another band
        shows between the same two levels, where one has both, since the bands
        share the shape of their curves; otherwise ln f and the start are carried
        along the band's own points.
        """
        known = self.visible(band, start) if start is not None else list(self.done)
        running = [p for p in known if p["frequency"] > 0]
        own = sorted((p for p in running if p["band"] == band),
                     key=lambda p: (abs(p["vctrl"] - vctrl), p["vctrl"]))
        others = [p for p in running if p["band"] != band]

        def at(band_points, level):
            found = [p for p in band_points if abs(p["vctrl"] - level) < 1e-3]
            return found[0] if found else None

        def start(point):
            return point["settled"] + point["lift"] - point["vctrl"]

        if not own:
            if not others:
                return FIRST_GUESS, vctrl, FIRST_GAIN, SETTLE_CYCLES, None
            level = sorted((p for p in others if abs(p["vctrl"] - vctrl) < 1e-3),
                           key=lambda p: (abs(p["band"] - band), p["band"]))
            if len(level) >= 2 and level[0]["band"] != level[1]["band"]:
                # a band's first point lies on the line through two other bands
                a, b = level[0], level[1]
                share = (band - a["band"]) / (b["band"] - a["band"])
                frequency = a["frequency"] * (b["frequency"] / a["frequency"]) ** share
                return (float(frequency), float(vctrl + start(a) + share * (start(b) - start(a))),
                        FIRST_GAIN, SETTLE_CYCLES, None)
            near = min(others, key=lambda p: (abs(p["vctrl"] - vctrl), abs(p["band"] - band), p["band"]))
            frequency = near["frequency"] * BAND_STEP ** (band - near["band"])
            return (float(frequency * numpy.exp(FIRST_GAIN * (vctrl - near["vctrl"]))),
                    float(vctrl + start(near)), FIRST_GAIN, SETTLE_CYCLES, None)

        near = own[0]
        references = []
        for other in sorted({p["band"] for p in others}, key=lambda b: (abs(b - band), b)):
            points = [p for p in others if p["band"] == other]
            there, here = at(points, near["vctrl"]), at(points, vctrl)
            if there is not None and here is not None:
                references.append((there, here))
        if references:
            there, here = references[0]
            ratio = here["frequency"] / there["frequency"]
            frequency = near["frequency"] * ratio
            offset = start(near) + start(here) - start(there)
            step = here["vctrl"] - there["vctrl"]
            slope = abs(numpy.log(ratio) / step) if abs(step) > 1e-3 else FIRST_GAIN
        elif len(own) == 1:
            frequency = near["frequency"] * numpy.exp(FIRST_GAIN * (vctrl - near["vctrl"]))
            slope, offset = FIRST_GAIN, start(near)
        else:
            # ln f and the start along the band, through its nearest points
            nearest = own[:3]
            levels = numpy.array([p["vctrl"] for p in nearest])
            shape = numpy.polynomial.Polynomial.fit(
                levels, numpy.log([p["frequency"] for p in nearest]), len(nearest) - 1)
            starts = numpy.polynomial.Polynomial.fit(levels, [start(p) for p in nearest], 1)
            frequency = numpy.exp(shape(vctrl))
            slope, offset = abs(shape.deriv()(vctrl)), starts(vctrl)
        frequency = min(max(frequency, SLOWEST), 4 * near["frequency"])
        return float(frequency), float(vctrl + offset), float(slope), near["settle"], near["snapshot"]

    def simulate(self, band, vctrl, start):
        """One point: transients until the window holds settled, finely stepped cycles."""
        guess, vs_start, slope, settle, snapshot = self.predict(band, vctrl, start)
        gain = max(slope, LEAST_GAIN)
        use_snapshot = lifted = False
        extra = 0
        history = []
        before = None
        for attempt in range(RUNS + 1):
            # A point whose supply still creeps after RUNS short runs gets one long run,
            # timed after LONG_SETTLE, which is taken as it comes.
            final = attempt == RUNS
            if final:
                settle = max(settle, int(math.ceil(LONG_SETTLE * guess)))
            step = float(f"{1 / (CYCLE_POINTS * guess):.4g}")
            stop = float(f"{(settle + WINDOW_CYCLES + RUN_MARGIN + extra) / (SLOW_MARGIN * guess):.4g}")
            body = deck(self.env, band, vctrl, vs_start, step, stop, snapshot if use_snapshot else None,
                        self.guess(band, start))
            data = self.run(band, vctrl, body, stop)
            t = data["time"]
            phase = data["v(p0)"] - data["v(p4)"]
            # the kick holds p0 low, so a kicked ring starts low whatever the level
            table = cycles(t, phase, data["v(vs)"], data["i(vring)"], SWING * abs(vs_start), low=True)
            found = window(table, settle)
            note = f"{guess / 1e6:.0f} MHz, vs {vs_start:.4f} V, {settle} cycles" + (
                ", snapshot" if use_snapshot else "") + ": "

            if found is None:
                history.append(note + f"{len(table)} cycles")
                seen = len(table) / (table[-1][1] - table[0][0]) if len(table) >= 2 else 0.0
                if seen >= SLOW_MARGIN * guess:
                    extra += settle + WINDOW_CYCLES - len(table) + 1
                elif seen >= SLOWEST:
                    guess = seen
                    vs_start = table[-1][2]
                elif snapshot is not None and not use_snapshot:
                    # Near the rail the kick can't hold the ring still in the fast bands,
                    # so the ring starts from a running neighbour's phases instead.
                    use_snapshot = True
                elif guess > SLOWEST:
                    guess = max(SLOWEST, guess / 8)
                else:
                    half = t >= t[-1] / 2
                    vs_end = float(numpy.mean(data["v(vs)"][half]))
                    return self.result(band, vctrl, 0.0, vs_end, float(numpy.mean(data["i(vring)"][half])),
                                       vs_end, 0.0, settle, None)
                continue

            levels = [c[2] for c in table]
            settled, ratio = settling(levels)
            if settled is None:
                settled, ratio = levels[-1], None
                error = gain * abs(levels[-1] - levels[-3])
            else:
                error = gain * abs(settled - found["vs"])
            lift = start_lift(levels, vs_start, settled, ratio)
            history.append(note + f"{found['frequency'] / 1e6:.2f} MHz, vs {found['vs']:.4f} V "
                           f"settling to {settled:.4f} V")
            if found["frequency"] > FAST_MARGIN * guess:
                guess, vs_start = found["frequency"], settled + lift
                continue
            agreed = before is not None and abs(found["frequency"] / before - 1) <= TOLERANCE
            before = found["frequency"]
            if error > TOLERANCE and not agreed and not final:
                # The start is moved once to cancel the decay; a point that still
                # moves after that is timed over later cycles. Two runs from
                # different starts that agree show the start no longer matters.
                if lifted:
                    settle += SETTLE_CYCLES
                vs_start, lifted = settled + lift, True
                continue

            # phases at the lowest point of the last cycle, for a start without the kick
            inside = (t >= table[-1][0]) & (t <= table[-1][1])
            lowest = numpy.argmin(numpy.where(inside, phase, numpy.inf))
            shares = [data[name][lowest] / found["vs"] for name in PHASES]
            return self.result(band, vctrl, found["frequency"], found["vs"], found["current"],
                               settled, lift, settle, shares)
        raise MeasurementError(f"band {band} at vctrl {vctrl:.4f} V did not settle in {RUNS + 1} runs: "
                               + "; ".join(history))

    @staticmethod
    def result(band, vctrl, frequency, vs, current, settled, lift, settle, snapshot):
        return {"band": band, "vctrl": vctrl, "frequency": float(frequency), "vs": float(vs),
                "current": float(current), "settled": float(settled), "lift": float(lift),
                "settle": settle, "snapshot": snapshot}


def points(env, requests, jobs=2):
    """Ring frequency (Hz, 0 where stalled), vs and current for each (band, vctrl)."""
    return Sweep(env, jobs).points(requests)


def resistor(env, level=None):
    """Filter resistor R (ohm) at the corner, from a DC sweep across the lpf cell.

    Both ends sit near level (V, by default about vmid), so that the resistor's
    voltage coefficient is taken where the loop locks.
    """
    level = COMMON * env.vdd if level is None else level
    lines = [
        f"Vcommon common 0 {level:.6f}",
        "Vacross vctrl common 0",
        "Vmeter c1 common 0",
        "Xlpf vctrl c1 0 lpf",
        f".dc Vacross {-R_SWEEP} {R_SWEEP} {2 * R_SWEEP / R_STEPS}",
    ]
    data = spice.run(env, "resistor", "\n".join(lines), ["v(vctrl)", "v(c1)", "i(vmeter)"], core=False)
    return resistance(data["v(vctrl)"] - data["v(c1)"], data["i(vmeter)"])


def resistance(voltage, current):
    """Slope of voltage over current by least squares, in ohm."""
    voltage = numpy.asarray(voltage, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 3:
        raise MeasurementError("resistor sweep needs three points or more")
    if not (numpy.all(numpy.isfinite(voltage)) and numpy.all(numpy.isfinite(current))):
        raise MeasurementError("resistor sweep holds a value that is not a number")
    if numpy.ptp(current) <= 0:
        raise MeasurementError("no current moved through the resistor")
    slope = numpy.polyfit(current, voltage, 1)[0]
    if not slope > 0:
        raise MeasurementError(f"resistance {slope:.4g} ohm is not positive")
    return float(slope)
