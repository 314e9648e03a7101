import json
import math
import pathlib
import re
import resource
from concurrent.futures import ThreadPoolExecutor

import numpy

import psr
from benchlib import spice, wave
from benchlib.wave import MeasurementError

BOLTZMANN = 1.380649e-23
BAND = (10e3, 20e6)            # integration band, Hz
POINTS_PER_DECADE = 20
SHARES = {"ring": 5.0, "resistor": 4.0, "regulator": 3.0, "pump": 2.0,
          "pfd_divider": 2.0, "buffers": 1.0}   # ps rms, the plan's split of the budget
BASIS = ("estimate from simulated impulse sensitivity and .noise device noise through the "
         "linear loop, not from a noise transient")
JOBS = 2

# RING KICKS
# At 20 phases the double kicks missed the single kicks' interpolated sensitivity by 6.5 %
# at ss, where band 7 locks at vs near 1.02 V, whatever the charge or the step: the
# sensitivity's peaks fell between the phases. 40 phases read 1.7 % there.
KICKS = 40                     # kick phases, evenly over the cycle
STRIDE = 37                    # phase step between kicks, in 1/KICKS of a cycle
CHECKS = 3                     # phases kicked again with twice the charge
CHARGE = 10e-15                # C, twice the first ring's kick for the ring at twice its width
KICK_WIDTH = 10e-12            # half width of the triangular current pulse
SETTLE = 0.75                  # periods after a kick before its edges count
LEAST_EDGES = 4
FIRST_KICK = 6e-9
KICK_RELEASE = 1e-9
# At 30 ps the double kicks of the ring at twice its width missed the single ones by 6.3 %
# at ff, a step error: 10 and 15 ps read 1.05 and 0.80 %, and 15 ps 0.71 % at tt.
KICK_STEP = 15e-12
LINEARITY_LIMIT = 5.0          # %, of the largest shift
FREQUENCY_TOLERANCE = 0.05     # held ring against the carrier
VS_STEP = 0.02                 # V, for the ring's conductance
BIAS_POINTS = 32
RING_NODES = 8

# .NOISE SWEEPS
NODE_SWEEP = "dec 10 1k 1g"
GRID_SWEEP = f"dec {POINTS_PER_DECADE} 5k 40meg"
FLOOR_FREQUENCY = 1e9          # white floor, near the carrier's harmonics
FLATNESS = 0.25                # floor's last two points, relative

# LOGIC EDGES
LOGIC_STEP = 20e-12
LOGIC_STOP = 30e-9
CLOCK_EDGE = 40e-12            # prescaler clock 0 to 100 %, close to a phase buffer output
REFERENCE_EDGES = (1e-9, 26e-9)
HOP = 0.5e-9                   # longest stage delay on a path
OUTPUT_WINDOW = 1.5e-9         # input edge to pump switch edge
LEVEL_SPAN = 2e-9              # waveform before an edge that sets its nodes' swing
LEAST_SWING = 0.25             # share of the output's swing below which a driver is not on a path


# SPECTRA

def grid(start=BAND[0], stop=BAND[1], per_decade=POINTS_PER_DECADE):
    """Log-spaced offsets from start to stop, both ends included."""
    count = max(2, int(math.ceil(per_decade * math.log10(stop / start))) + 1)
    return numpy.logspace(math.log10(start), math.log10(stop), count)


def integrate(frequency, psd):
    """Integral of a PSD over frequency, exact for a power law between points."""
    frequency = numpy.asarray(frequency, dtype=float)
    psd = numpy.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise MeasurementError("frequency and PSD must be equal 1-D arrays of two points or more")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(psd))):
        raise MeasurementError("PSD or frequency is not a number")
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    if numpy.any(psd < 0):
        raise MeasurementError("PSD must not be negative")
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], psd[:-1], psd[1:]):
        if s1 == 0 or s2 == 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        ratio = f2 / f1
        slope = math.log(s2 / s1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return total


def jitter(frequency, phase_psd, carrier, band=BAND):
    """rms jitter (s) of a single-sided phase PSD (rad^2/Hz) over band."""
    frequency = numpy.asarray(frequency, dtype=float)
    phase_psd = numpy.asarray(phase_psd, dtype=float)
    if not carrier > 0:
        raise MeasurementError("carrier must be positive")
    if frequency.shape != phase_psd.shape or frequency.size < 2:
        raise MeasurementError("frequency and PSD must be equal arrays of two points or more")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise MeasurementError("PSD does not cover the integration band")
    inside = (frequency > band[0]) & (frequency < band[1])
    edges = numpy.array(band, dtype=float)
    if numpy.all(phase_psd > 0) and numpy.all(frequency > 0):
        ends = numpy.exp(numpy.interp(numpy.log(edges), numpy.log(frequency), numpy.log(phase_psd)))
    else:
        ends = numpy.interp(edges, frequency, phase_psd)
    points = numpy.concatenate([[edges[0]], frequency[inside], [edges[1]]])
    values = numpy.concatenate([[ends[0]], phase_psd[inside], [ends[1]]])
    return math.sqrt(integrate(points, values)) / (2 * math.pi * carrier)


def dbc(phase_psd):
    """Single-sideband phase noise L(f) in dBc/Hz from the single-sided phase PSD."""
    phase_psd = numpy.asarray(phase_psd, dtype=float)
    return 10 * numpy.log10(numpy.maximum(phase_psd, 1e-300) / 2)


def quadrature(values):
    values = numpy.asarray(list(values), dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)) or numpy.any(values < 0):
        raise MeasurementError("quadrature needs non-negative numbers")
    return float(math.sqrt(numpy.sum(values ** 2)))


def on_grid(frequency, psd, target):
    """PSD resampled on target by log-log interpolation; the sweep must cover target."""
    frequency = numpy.asarray(frequency, dtype=float)
    psd = numpy.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2 or numpy.any(psd <= 0):
        raise MeasurementError("sweep must hold two or more positive points")
    if frequency[0] > target[0] * (1 + 1e-9) or frequency[-1] < target[-1] * (1 - 1e-9):
        raise MeasurementError("sweep does not cover the grid")
    return numpy.exp(numpy.interp(numpy.log(target), numpy.log(frequency), numpy.log(psd)))


def split(frequency, psd, target, flatness=FLATNESS):
    """White floor of a spectrum and its excess over the floor on target.

    The floor is read at the top of the sweep, near the carrier and its harmonics, where the
    last two points must agree; the excess below it is the flicker and slow mirror noise.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    psd = numpy.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 3:
        raise MeasurementError("spectrum needs three points or more")
    if not (numpy.all(numpy.isfinite(psd)) and numpy.all(psd > 0)):
        raise MeasurementError("spectrum must be positive numbers")
    if frequency[-1] < FLOOR_FREQUENCY * (1 - 1e-9):
        raise MeasurementError(f"sweep ends below {FLOOR_FREQUENCY:g} Hz")
    white = float(psd[-1])
    if abs(psd[-2] / white - 1) > flatness:
        raise MeasurementError("spectrum is not flat at the top of the sweep")
    return white, numpy.maximum(on_grid(frequency, psd, target) - white, 0.0)


# RING IMPULSE SENSITIVITY

def kick_schedule(first, period, kicks=KICKS, checks=CHECKS, stride=STRIDE):
    """Kick times, signed charge multiples, and the single kick that each double kick repeats.

    Single kick i comes (1 + stride / kicks) periods after single kick i - 1, so its phase moves
    on by stride / kicks of a cycle and the single kicks cover the cycle once. A double kick
    follows its single kick by exactly two periods, so it lands at nearly the same phase. Signs
    alternate so that the twin rings, kicked oppositely, never drift far apart in phase.
    """
    if math.gcd(stride, kicks) != 1:
        raise MeasurementError("stride and kick count must be coprime to reach every phase")
    repeated = [round(j * kicks / checks) for j in range(checks)]
    times, scales, partners = [], [], []
    when = first
    for i in range(kicks):
        times.append(when)
        scales.append(1.0)
        partners.append(-1)
        if i in repeated:
            when += 2 * period
            times.append(when)
            scales.append(2.0)
            partners.append(len(times) - 2)
        when += (1 + stride / kicks) * period
    signs = numpy.where(numpy.arange(len(times)) % 2 == 0, 1.0, -1.0)
    return numpy.array(times), signs * numpy.array(scales), numpy.array(partners)


def paired_shifts(first, second, period):
    """(time, first - second) for each edge of first with a partner in second within a quarter period."""
    first = numpy.asarray(first, dtype=float)
    second = numpy.asarray(second, dtype=float)
    if first.size == 0 or second.size == 0:
        raise MeasurementError("an edge series is empty")
    index = numpy.searchsorted(second, first)
    before = second[numpy.clip(index - 1, 0, second.size - 1)]
    after = second[numpy.clip(index, 0, second.size - 1)]
    partner = numpy.where(numpy.abs(after - first) < numpy.abs(before - first), after, before)
    keep = numpy.abs(first - partner) < period / 4
    return numpy.column_stack([partner[keep], first[keep] - partner[keep]])


def phase_steps(shifts, kicks, period, settle=SETTLE, least=LEAST_EDGES):
    """Step in edge shift across each kick.

    shifts holds (time, shift) rows pooled over every edge series of the ring. The level after
    a kick is the mean shift over one whole period of edges that starts settle periods after
    it, so the two crossed rings weigh equally; the level before the first kick is taken over
    the period that ends at it.
    """
    shifts = numpy.asarray(shifts, dtype=float)
    kicks = numpy.asarray(kicks, dtype=float)
    if shifts.ndim != 2 or shifts.shape[1] != 2 or kicks.ndim != 1 or kicks.size == 0:
        raise MeasurementError("shifts must be (time, shift) rows and kicks a list of times")
    if numpy.any(numpy.diff(kicks) < (settle + 1) * period + 2 * KICK_WIDTH):
        raise MeasurementError("kicks lie too close together to settle")
    time, shift = shifts[:, 0], shifts[:, 1]

    def level(start):
        inside = (time >= start) & (time < start + period)
        if numpy.count_nonzero(inside) < least:
            raise MeasurementError(f"fewer than {least} edges in the period after {start:g} s")
        return float(numpy.mean(shift[inside]))

    starts = [kicks[0] - period - KICK_WIDTH] + [k + settle * period for k in kicks]
    return numpy.diff([level(start) for start in starts])


def kick_phases(kicks, rising, period):
    """Phase (rad) of each kick after the last rising edge of the kicked node before it."""
    rising = numpy.asarray(rising, dtype=float)
    kicks = numpy.asarray(kicks, dtype=float)
    index = numpy.searchsorted(rising, kicks) - 1
    if numpy.any(index < 0):
        raise MeasurementError("a kick comes before the first rising edge")
    return 2 * math.pi * (((kicks - rising[index]) / period) % 1.0)


def middle_phase(first, second):
    """Phase halfway between two phases, the short way round."""
    first, second = numpy.asarray(first, dtype=float), numpy.asarray(second, dtype=float)
    gap = (first - second + math.pi) % (2 * math.pi) - math.pi
    return (second + gap / 2) % (2 * math.pi)


def sensitivity(steps, charges, carrier):
    """Phase per charge (rad/C) from twin rings kicked with +q and -q: half the step is one ring's."""
    steps = numpy.asarray(steps, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if steps.shape != charges.shape or numpy.any(charges == 0):
        raise MeasurementError("one nonzero charge for every step")
    # A later edge is a phase lag.
    return -2 * math.pi * carrier * (steps / 2) / charges


def linearity_pct(phases, h, charges, partners):
    """Largest miss of a double kick's sensitivity against the single kicks' at its phase,
    in % of the largest single sensitivity."""
    phases, h, charges, partners = (numpy.asarray(x) for x in (phases, h, charges, partners))
    single = numpy.abs(charges) == 1.0
    double = numpy.nonzero(numpy.abs(charges) == 2.0)[0]
    if double.size == 0 or numpy.count_nonzero(single) < 3 or numpy.any(partners[double] < 0):
        raise MeasurementError("the double kicks or their single kicks are missing")
    peak = numpy.max(numpy.abs(h[single]))
    if peak == 0:
        raise MeasurementError("no kick moved the ring")
    order = numpy.argsort(phases[single])
    expected = numpy.interp(phases[double], phases[single][order], h[single][order], period=2 * math.pi)
    return float(numpy.max(numpy.abs(h[double] - expected)) / peak * 100)


def periodic(phases, values, points=360):
    """Values at points even phases over the cycle, by periodic linear interpolation."""
    phases = numpy.asarray(phases, dtype=float) % (2 * math.pi)
    values = numpy.asarray(values, dtype=float)
    order = numpy.argsort(phases)
    fine = numpy.arange(points) * 2 * math.pi / points
    return numpy.interp(fine, phases[order], values[order], period=2 * math.pi)


def ring_phase_psd(frequency, kick_phase, h, bias_phase, white, excess, nodes=RING_NODES):
    """Free-running phase PSD (rad^2/Hz) of a ring whose nodes each have sensitivity h (rad/C)
    and a cyclostationary noise current, white (A^2/Hz) plus excess at each frequency.

    White noise enters through the mean square of h times the noise, flicker through the mean
    of h times its amplitude, and every node adds its own.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    excess = numpy.asarray(excess, dtype=float)
    if excess.shape != (len(bias_phase), frequency.size):
        raise MeasurementError("one excess spectrum on the grid for every bias point")
    if numpy.any(numpy.asarray(white) < 0) or numpy.any(excess < 0):
        raise MeasurementError("node noise must not be negative")
    h_fine = periodic(kick_phase, h)
    rate = nodes * numpy.mean(h_fine ** 2 * periodic(bias_phase, white))
    rate = rate + nodes * numpy.array([numpy.mean(h_fine * numpy.sqrt(periodic(bias_phase, column))) ** 2
                                       for column in excess.T])
    return rate / (2 * math.pi * frequency) ** 2


# EDGE TIMING NOISE

def edge_jitter(white, excess, window, current, rate):
    """Timing PSD (s^2/Hz) of one switching node, sampled once per edge at rate.

    The noise current charges the node for window before its crossing, against the drive
    current, so each edge moves by that charge over the current: the output noise at the
    switching point over the slew. White parts are independent edge to edge and spread to
    rate / 2; the excess over white (flicker, on the offset grid) stays at its own offset.
    """
    if not (window > 0 and current > 0 and rate > 0 and white >= 0):
        raise MeasurementError("edge noise needs positive window, current and rate")
    excess = numpy.asarray(excess, dtype=float)
    if numpy.any(excess < 0):
        raise MeasurementError("excess noise must not be negative")
    variance = white * window / (2 * current ** 2)
    return 2 * variance / rate + excess * (window / current) ** 2


def crossing(time, value, start, stop, level, direction=0, first=False):
    """Time at which value crosses level inside (start, stop], the last one or the first, or None.

    direction is +1 for a rise, -1 for a fall, 0 for either.
    """
    index = numpy.nonzero((time > start) & (time <= stop))[0]
    if index.size < 2:
        return None
    low = max(index[0] - 1, 0)
    t, v = time[low:index[-1] + 1], value[low:index[-1] + 1] - level
    sign = numpy.sign(v)
    cross = numpy.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if direction:
        cross = cross[numpy.sign(v[cross + 1] - v[cross]) == direction]
    times = t[cross] - v[cross] * (t[cross + 1] - t[cross]) / (v[cross + 1] - v[cross])
    times = times[(times > start) & (times <= stop)]
    if times.size == 0:
        return None
    return float(times[0] if first else times[-1])


def critical_path(drivers, waves, time, output, stop, hop=HOP, span=LEVEL_SPAN, least=LEAST_SWING):
    """Nodes from output back to the edge that moved it, each with its crossing time.

    drivers maps a node to the gate nodes of the devices that drive it. Each step takes the
    driver that crossed last before the node itself, the opposite way where one did (a CMOS
    stage inverts; a transmission gate's clock need not), at the middle of its swing near stop.
    A driver that swings less than least of the output's swing there (a latch node that
    holds) is passed over. A stage faster than the time step can cross on the sample after
    its own output does, so each driver's crossing is looked for up to that sample.
    """
    if output not in waves:
        raise MeasurementError(f"no waveform of {output}")
    near = (time >= stop - span) & (time <= stop + hop)
    levels = {node: midpoint(value[near]) for node, value in waves.items()}
    swings = {node: float(numpy.ptp(value[near])) for node, value in waves.items()}
    path = [(output, stop)]
    node, when = output, stop
    while True:
        way = 1 if numpy.interp(when + 1e-12, time, waves[node]) > levels[node] else -1
        after = time[min(numpy.searchsorted(time, when, side="right"), time.size - 1)]
        best = None
        for gate in sorted(drivers.get(node, ())):
            if gate in dict(path) or gate not in waves or swings[gate] < least * swings[output]:
                continue
            for direction, rank in ((-way, 1), (way, 0)):
                found = crossing(time, waves[gate], when - hop, max(after, when), levels[gate], direction)
                if found is not None and (best is None or (rank, found) > best[2:]):
                    best = (gate, found, rank, found)
        if best is None:
            return path
        path.append(best[:2])
        node, when = best[:2]


def midpoint(value):
    return 0.5 * (float(numpy.min(value)) + float(numpy.max(value)))


def slew(time, value, when, span=5e-12):
    """|dv/dt| at when, over span either side."""
    ends = numpy.interp([when - span, when + span], time, value)
    return abs(ends[1] - ends[0]) / (2 * span)


# CELL NETLISTS

SUPPLIES = {"0", "vdd", "vss", "gnd"}
NOISE_CELLS = ("bias", "pfd", "cp", "lpf", "regulator", "ring_core", "phase_buffer", "prescaler",
               "swallow")


def read_cells(path):
    """Subcircuits of a netlist: name -> (ports, [(model, nodes)]) for every kit device."""
    text = pathlib.Path(path).read_text().replace("\n+", " ")
    cells, current = {}, None
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = ([w for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            models = [i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__")]
            if models:
                cells[current][1].append((words[models[0]], words[1:models[0]]))
    if not cells:
        raise MeasurementError(f"no subcircuit in {path}")
    return cells


def flatten(cells, instances):
    """Kit devices of top-level instances as (instance, model, nodes) with ngspice's flat names.

    instances maps an instance name to (cell, nodes on its ports).
    """
    devices = []
    for name, (cell, nodes) in instances.items():
        if cell not in cells:
            raise MeasurementError(f"no cell {cell}")
        ports, body = cells[cell]
        if len(ports) != len(nodes):
            raise MeasurementError(f"{name}: {len(nodes)} nodes for {len(ports)} ports of {cell}")
        names = dict(zip(ports, nodes))
        for model, local in body:
            devices.append((name, model, [names.get(n, f"{name}.{n}") for n in local]))
    return devices


def drivers_of(devices, supplies=SUPPLIES):
    """Gate nodes that drive each node, through channel-connected devices."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    fets = [(instance, nodes) for instance, model, nodes in devices if "fet" in model]
    for _, (drain, gate, source, _) in fets:
        for node in (drain, source):
            if node not in supplies:
                root(node)
        if drain not in supplies and source not in supplies:
            parent[root(drain)] = root(source)
    groups = {}
    for node in parent:
        groups.setdefault(root(node), set()).add(node)
    drivers, owners = {}, {}
    for instance, (drain, gate, source, _) in fets:
        for end in (drain, source):
            if end in supplies:
                continue
            for node in groups[root(end)]:
                if gate not in supplies:
                    drivers.setdefault(node, set()).add(gate)
                owners.setdefault(node, set()).add(instance)
    return drivers, owners


def thick_oxide(cells, names=NOISE_CELLS):
    """Cells among names that hold a thick-oxide switch, whose noise the kit models wrongly."""
    return sorted(name for name in names
                  if name in cells and any("g5v0d10v5" in model for model, _ in cells[name][1]))


def gate_nodes(devices, supplies=SUPPLIES):
    return sorted({nodes[1] for _, model, nodes in devices if "fet" in model} - set(supplies))


# NGSPICE WITH A CONTROL SCRIPT

def read_raw(path):
    """Vectors of an ASCII raw file with one real plot, as a dict of arrays in file order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no output: {path}")
    lines = path.read_text().splitlines()
    try:
        variables = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(variables)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise spice.SimulationError(f"{path}: garbled raw file") from None
    if len(values) != points * (variables + 1) or points < 1:
        raise spice.SimulationError(f"{path}: {len(values)} values for {points} points of {variables}")
    try:
        table = numpy.array([float(x) for x in values]).reshape(points, variables + 1)[:, 1:]
    except ValueError:
        raise spice.SimulationError(f"{path}: unparsed value") from None
    return {name: table[:, k] for k, name in enumerate(names)}


def run_control(env, name, body, control):
    """Run a deck whose .control block is given, in its own folder, and return the folder."""
    for old in (env.folder / name).glob("*.raw"):
        old.unlink()
    return spice.launch(env, name, body, ["set filetype=ascii", *control], core=False)


def held_noise(env, name, body, points, output, source, sweep):
    """Output noise spectrum (V^2/Hz) at each point, where a point sets the DC value of held
    sources, as a list of (frequency, psd)."""
    control = []
    for index, point in enumerate(points):
        control += [f"alter {held} dc = {value:.9g}" for held, value in sorted(point.items())]
        control += [f"noise v({output}) {source} {sweep}", "setplot previous",
                    f"write noise{index}.raw frequency onoise_spectrum"]
    folder = run_control(env, name, body, control)
    spectra = []
    for index in range(len(points)):
        data = read_raw(folder / f"noise{index}.raw")
        spectra.append((data["frequency"], data["onoise_spectrum"] ** 2))
    return spectra


def device_noise(data, prefixes):
    """Output noise power of the devices whose flat names start with one of prefixes.

    The bench's own resistors are taken out of the whole output noise. The kit's MOS models
    correlate parts of their noise, which the per-device table leaves out, so the devices kept
    are never summed on their own.
    """
    if "onoise_spectrum" not in data:
        raise spice.SimulationError("no output noise in the table")
    names = [n for n in data if n.startswith("onoise") and n != "onoise_spectrum"]

    def part(name):
        return any(head != name and head in data for head in (name.rsplit(".", 1)[0], name.rsplit("_", 1)[0]))

    totals = [n for n in names if not part(n)]
    pattern = re.compile(r"^onoise(?:[._]([a-z])\.(.*)|_(r\w+))$")
    kept, left = [], []
    for name in totals:
        match = pattern.match(name)
        if not match:
            raise spice.SimulationError(f"unread noise vector {name}")
        path = match.group(2) or match.group(3)
        (kept if path.startswith(tuple(prefixes)) else left).append((name, match))
    if not kept:
        raise spice.SimulationError(f"no device under {prefixes}")
    if any(not (match.group(3) or match.group(1) == "r") for _, match in left):
        raise spice.SimulationError("a device other than a resistor lies outside " + ", ".join(prefixes))
    power = data["onoise_spectrum"] ** 2 - sum(data[name] ** 2 for name, _ in left)
    if numpy.any(power <= 0):
        raise spice.SimulationError("the bench's resistors carry all the output noise")
    return power


# DECKS

def band_levels(vdd, band, resistor=True):
    lines = []
    for bit in range(3):
        level = vdd if band >> bit & 1 else 0
        if resistor:
            lines += [f"vband{bit} band{bit}_src 0 {level}", f"rband{bit} band{bit}_src band{bit} 1k"]
        else:
            lines.append(f"vband{bit} band{bit} 0 {level}")
    return lines


def renamed(text, suffix, keep=SUPPLIES):
    """Instance lines with the instances and every node but the supplies renamed."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        nodes = [w if w in keep else w + suffix for w in words[1:-1]]
        lines.append(" ".join([words[0] + suffix, *nodes, words[-1]]))
    return "\n".join(lines)


def ring_copy(suffix, inject):
    ring = (f"xring{suffix} vs 0 band0 band1 band2 kick "
            + " ".join(f"p{k}{suffix}" for k in range(RING_NODES)) + " ring_core")
    return "\n".join([ring, renamed(spice.loaded_outputs(), suffix, keep=SUPPLIES | {"vs"}),
                      f"vmc{suffix} mc{suffix}_src 0 0", f"rmc{suffix} mc{suffix}_src mc{suffix} 1k",
                      f"ikick{suffix} 0 p0{suffix} pwl({inject})"])


def pulses(times, charges, width=KICK_WIDTH):
    points = ["0 0"]
    for time, charge in zip(times, charges):
        points += [f"{time - width:.6e} 0", f"{time:.6e} {charge / width:.6e}", f"{time + width:.6e} 0"]
    return " ".join(points)


def ring_kicks(env, params, carrier):
    """Twin rings on a held vs, one kicked with +q and the other with -q at the same instants."""
    period = 1 / carrier
    times, scales, partners = kick_schedule(FIRST_KICK, period)
    step_at = times[-1] + (SETTLE + 1.25) * period
    stop = step_at + 3.5 * period
    vs = params["vs"]
    buffer_nodes = ["xbuffer0_b.pin", "xbuffer0_b.g", "xbuffer0_b.a", "xbuffer0_b.b", "out0_b"]
    vectors = ([f"v(p{k}_a)" for k in range(RING_NODES)] + [f"v(p{k}_b)" for k in range(RING_NODES)]
               + [f"v({n})" for n in buffer_nodes]
               + ["i(vring)", "i(vcal0)", "i(vcal1)", "i(vcalc)"])
    body = "\n".join([
        f"vvdd vdd 0 {env.vdd}",
        f"vring vs 0 pwl(0 {vs} {step_at:.6e} {vs} {step_at + 100e-12:.6e} {vs + VS_STEP})",
        *band_levels(env.vdd, params["band"]),
        f"vkick kick_src 0 pwl(0 {env.vdd} {KICK_RELEASE} {env.vdd} {KICK_RELEASE + 100e-12} 0)",
        "rkick kick_src kick 1k",
        ring_copy("_a", pulses(times, CHARGE * scales)),
        ring_copy("_b", pulses(times, -CHARGE * scales)),
        psr.calibration(),
        # The prescaler's dynamic nodes float at the operating point, as in the rejection bench.
        ".options method=trap noopiter klu rshunt=1e10",
        f".tran 1p {stop:.6e} 0 {KICK_STEP}",
        ".save " + " ".join(vectors)])
    data = spice.run(env, "ring_kicks", body, vectors)
    t = data["time"]
    wave.written_end(t, stop)
    return {"data": data, "times": times, "scales": scales, "partners": partners,
            "step_at": step_at, "stop": stop,
            "period": period, "vs": vs}


def analyse_kicks(run, carrier):
    data, times, period, vs = run["data"], run["times"], run["period"], run["vs"]
    t = data["time"]
    shifts = []
    for k in range(RING_NODES):
        for edge in ("rise", "fall"):
            first = wave.crossings(t, data[f"v(p{k}_a)"], vs / 2, edge)
            second = wave.crossings(t, data[f"v(p{k}_b)"], vs / 2, edge)
            window = (second > times[0] - 2 * period) & (second < run["step_at"])
            shifts.append(paired_shifts(first, second[window], period))
    shifts = numpy.vstack(shifts)
    shifts = shifts[numpy.argsort(shifts[:, 0])]
    steps = phase_steps(shifts, times, period)

    rising = {ring: wave.crossings(t, data[f"v(p0_{ring})"], vs / 2, "rise") for ring in "ab"}
    span = {ring: edges[(edges > times[0]) & (edges < times[-1])] for ring, edges in rising.items()}
    if min(edges.size for edges in span.values()) < 10:
        raise MeasurementError("too few ring edges over the kicks")
    measured = 2 / sum((edges[-1] - edges[0]) / (edges.size - 1) for edges in span.values())
    if abs(measured / carrier - 1) > FREQUENCY_TOLERANCE:
        raise MeasurementError(f"held ring runs at {measured / 1e6:.1f} MHz, "
                               f"not near {carrier / 1e6:.1f} MHz")
    phases = middle_phase(kick_phases(times, rising["a"], 1 / measured),
                          kick_phases(times, rising["b"], 1 / measured))
    charges = CHARGE * run["scales"]
    h = sensitivity(steps, charges, measured)

    # Ring current at two vs
    current = []
    for start, stop in ((run["step_at"] - 4 * period, run["step_at"]),
                        (run["step_at"] + 1.0 * period, run["stop"])):
        edges = rising["b"][(rising["b"] >= start) & (rising["b"] <= stop)]
        if edges.size < 2:
            raise MeasurementError("too few ring edges to average the current")
        current.append(-wave.mean(t, data["i(vring)"], edges[0], edges[-1]) / 2)
    conductance = psr.conductance((vs, current[0]), (vs + VS_STEP, current[1]))
    resistances = [1 / abs(data[f"i(vcal{k})"][-1]) for k in (0, 1)]
    capacitance = abs(wave.mean(t, data["i(vcalc)"], *psr.CAL_RAMP)) * (psr.CAL_RAMP[1] - psr.CAL_RAMP[0])
    calibration = {"resistor": list(zip(psr.CAL_LENGTHS, resistances)),
                   "capacitor": (psr.CAL_SIDE, capacitance)}

    # Bias instants over one unkicked cycle
    before = rising["b"][rising["b"] < times[0] - KICK_WIDTH - period]
    if before.size == 0:
        raise MeasurementError("no whole ring cycle before the first kick")
    instants = before[-1] + numpy.arange(BIAS_POINTS) / BIAS_POINTS / measured
    bias = [{f"vhold{k}": float(numpy.interp(when, t, data[f"v(p{k}_b)"])) for k in range(RING_NODES)}
            for when in instants]
    single = numpy.abs(run["scales"]) == 1.0
    return {"steps": steps, "phases": phases[single], "h": h[single], "frequency": measured,
            "linearity_pct": linearity_pct(phases, h, run["scales"], run["partners"]),
            "current": current[0], "conductance": conductance, "calibration": calibration,
            "bias": bias, "bias_phases": 2 * math.pi * numpy.arange(BIAS_POINTS) / BIAS_POINTS}


def ring_node_noise(env, params, bias):
    """Noise current into p0 with every ring node held at the bias instants."""
    body = "\n".join([
        f"vvs vs 0 dc {params['vs']} ac 1",
        *band_levels(env.vdd, params["band"], resistor=False),
        "vkick kick 0 0",
        "xring vs 0 band0 band1 band2 kick " + " ".join(f"p{k}" for k in range(RING_NODES)) + " ring_core",
        *[f"vhold{k} p{k} 0 dc {bias[0][f'vhold{k}']:.9g}" for k in range(RING_NODES)],
        "hsense sense 0 vhold0 1"])
    return held_noise(env, "ring_noise", body, bias, "sense", "vvs", NODE_SWEEP)


def regulator_noise(env, params, ring):
    """Regulator and bias noise on vs with the ring's stand-in load, the load's own noise left out."""
    point = {"vs": params["vs"], "current": ring["current"], "conductance": ring["conductance"],
             "frequency": ring["frequency"]}
    size = psr.size_load(point, ring["calibration"])
    body = "\n".join([psr.regulator(env, params["vctrl"], supply=f"dc {env.vdd} ac 1"),
                      psr.levels(env, params["band"]), psr.load(size)])
    folder = run_control(env, "regulator_noise", body,
                         [f"noise v(vs) vvdd {GRID_SWEEP} 1", "setplot previous", "write noise.raw"])
    data = read_raw(folder / "noise.raw")
    return data["frequency"], device_noise(data, ("xreg.", "xbias."))


def pump_noise(env, params):
    """Output current noise of the pump with up and dn both on, bias and pump devices only."""
    vdd = env.vdd
    levels = {"pd": 0, "up": vdd, "upb": 0, "dn": vdd, "dnb": 0, "icp0": vdd, "icp1": 0, "hold": 0}
    lines = [f"vvdd vdd 0 dc {vdd} ac 1", "xbias vdd 0 pd ib_cp ib_reg vmid bias", "rib_reg ib_reg vdd 10k"]
    for node, level in levels.items():
        lines += [f"v{node} {node}_src 0 {level}", f"r{node} {node}_src {node} 1k"]
    lines += ["xcp vdd 0 up upb dn dnb ib_cp icp0 icp1 hold vmid vctrl c1 cp",
              "xlpf vctrl c1 0 lpf",
              f"vvctrl vctrl 0 dc {params['vctrl']}",
              "hsense sense 0 vvctrl 1"]
    folder = run_control(env, "pump_noise", "\n".join(lines),
                         [f"noise v(sense) vvdd {NODE_SWEEP} 1", "setplot previous", "write noise.raw"])
    data = read_raw(folder / "noise.raw")
    return data["frequency"], device_noise(data, ("xcp.", "xbias."))


LOGIC = {"xpfd": ("pfd", ["vdd", "0", "ref", "fb", "up", "upb", "dn", "dnb"]),
         "xprescaler": ("prescaler", ["vdd", "0", "clk", "mc", "prescaled"]),
         "xswallow": ("swallow", ["vdd", "0", "prescaled", "m4", "a0", "a1", "mc", "fb"])}
BUFFER = {"xbuffer0_b": ("phase_buffer", ["vdd", "0", "vs", "0", "p0_b", "out0_b", "tap0_b"])}


def logic_deck(env, params, sources):
    vdd = env.vdd
    levels = {"pd": 0, "hold": 0, "icp0": vdd, "icp1": 0, "m4": vdd, "a0": 0, "a1": 0}
    lines = [f"vvdd vdd 0 dc {vdd} ac 1", "xbias vdd 0 pd ib_cp ib_reg vmid bias", "rib_reg ib_reg vdd 10k"]
    for node, level in levels.items():
        lines += [f"v{node} {node}_src 0 {level}", f"r{node} {node}_src {node} 1k"]
    lines += [f"{name} " + " ".join(nodes) + f" {cell}" for name, (cell, nodes) in LOGIC.items()]
    lines += ["xcp vdd 0 up upb dn dnb ib_cp icp0 icp1 hold vmid vctrl c1 cp",
              "xlpf vctrl c1 0 lpf",
              f"vvctrl vctrl 0 dc {params['vctrl']}",
              "cw_fb fb 0 20f",
              # Dynamic nodes of the divider float at the operating point.
              ".options rshunt=1e10"]
    return "\n".join(lines + sources)


def logic_edges(env, params, carrier):
    """PFD and divider in one transient: reference edges, and the divider clocked at the carrier
    from a source with a phase buffer's edge through 200 ohm."""
    devices = flatten(read_cells(env.netlist), LOGIC)
    watched = sorted(set(gate_nodes(devices)) | {"upb", "dn"})
    vdd = env.vdd
    period = 1 / carrier
    clock = (f"pulse(0 {vdd} {period / 4:.6e} {CLOCK_EDGE} {CLOCK_EDGE} "
             f"{period / 2 - CLOCK_EDGE:.6e} {period:.6e})")
    reference = " ".join(f"{t:.6e} 0 {t + 100e-12:.6e} {vdd} {t + 2e-9:.6e} {vdd} {t + 2.1e-9:.6e} 0"
                         for t in REFERENCE_EDGES)
    sources = [f"vclk clk_src 0 {clock}", "rclk clk_src clk 200",
               f"vref ref_src 0 pwl(0 0 {reference})", "rref ref_src ref 200",
               ".options method=trap noopiter",
               f".tran 1p {LOGIC_STOP} 0 {LOGIC_STEP}",
               ".save " + " ".join(f"v({n})" for n in watched)]
    data = spice.run(env, "logic_edges", logic_deck(env, params, sources), [f"v({n})" for n in watched])
    wave.written_end(data["time"], LOGIC_STOP)
    return devices, {n: data[f"v({n})"] for n in watched}, data["time"]


def logic_paths(devices, waves, time, vdd):
    """Critical paths from a rising reference edge to upb falling, and from the divider clock
    through a rising fb to dn rising: the edges that start the pump's up and dn currents."""
    drivers, owners = drivers_of(devices)
    paths = {}
    for name, trigger, output, direction in (("reference", "ref", "upb", -1), ("feedback", "fb", "dn", 1)):
        found = None
        for start in wave.crossings(time, waves[trigger], vdd / 2, "rise"):
            end = crossing(time, waves[output], start, start + OUTPUT_WINDOW, vdd / 2, direction, first=True)
            if end is not None:
                found = end
        if found is None:
            raise MeasurementError(f"no {output} edge follows a rising {trigger} edge")
        paths[name] = critical_path(drivers, waves, time, output, found)
    return paths, owners


def edge_noise(env, name, body, waves, time, held, path, owners, rate, frequency):
    """Timing PSD of the edges on path, each driven node held with every node of held at its
    own crossing instant, its noise current read through the holding source."""
    noisy = [(node, when) for node, when in path if node in owners]
    index = {node: k for k, node in enumerate(held)}
    if not noisy or any(node not in index for node, _ in noisy):
        raise MeasurementError(f"{name}: a driven node on the path is not held")
    first = noisy[0][1]
    lines = [body]
    lines += [f"vhold_{k} {node} 0 dc {float(numpy.interp(first, time, waves[node])):.9g}"
              for k, node in enumerate(held)]
    lines += [f"hsense_{index[node]} sense_{index[node]} 0 vhold_{index[node]} 1" for node, _ in noisy]
    control = []
    for step, (node, when) in enumerate(noisy):
        control += [f"alter vhold_{k} dc = {float(numpy.interp(when, time, waves[n])):.9g}"
                    for k, n in enumerate(held)]
        control += ["op", f"write op{step}.raw",
                    f"noise v(sense_{index[node]}) vvdd {NODE_SWEEP}", "setplot previous",
                    f"write noise{step}.raw frequency onoise_spectrum"]
    folder = run_control(env, name, "\n".join(lines), control)

    psd = numpy.zeros(len(frequency))
    details = []
    for step, (node, when) in enumerate(noisy):
        noise = read_raw(folder / f"noise{step}.raw")
        current = abs(float(read_raw(folder / f"op{step}.raw")[f"i(vhold_{index[node]})"][0]))
        near = (time >= when - LEVEL_SPAN) & (time <= when + HOP)
        swing = float(numpy.ptp(waves[node][near]))
        window = 0.5 * swing / slew(time, waves[node], when)
        white, excess = split(noise["frequency"], noise["onoise_spectrum"] ** 2, frequency)
        part = edge_jitter(white, excess, window, current, rate)
        psd = psd + part
        details.append({"node": node, "owner": sorted(owners[node])[0], "psd": part,
                        "white_fs": math.sqrt(white * window / 2) / current * 1e15})
    return psd, details


def logic_noise(env, params, edges, fref, frequency):
    devices, waves, time = edges
    paths, owners = logic_paths(devices, waves, time, env.vdd)
    held = sorted(waves)
    body = logic_deck(env, params, [])
    psd = {"pfd": numpy.zeros(len(frequency)), "divider": numpy.zeros(len(frequency))}
    nodes = []
    for name, path in paths.items():
        _, details = edge_noise(env, f"{name}_noise", body, waves, time, held, path, owners,
                                fref, frequency)
        for detail in details:
            psd["pfd" if detail["owner"] == "xpfd" else "divider"] += detail["psd"]
        nodes += details
    return psd, nodes


def buffer_noise(env, run, carrier, frequency):
    """Timing noise of phase buffer 0 along its rising output edge before the first kick.

    The AC-coupled input node has no DC drive to hold, so the first stage counts from its
    output on; its feedback resistor's slow noise on the input is left out.
    """
    data = run["data"]
    time = data["time"]
    waves = {node: data[f"v({node})"] for node in ("p0_b", "xbuffer0_b.pin", "xbuffer0_b.g",
                                                   "xbuffer0_b.a", "xbuffer0_b.b", "out0_b")}
    devices = flatten(read_cells(env.netlist), BUFFER)
    drivers, owners = drivers_of(devices)
    edges = wave.crossings(time, waves["out0_b"], env.vdd / 2, "rise")
    edges = edges[edges < run["times"][0] - KICK_WIDTH]
    if edges.size == 0:
        raise MeasurementError("no buffer edge before the first kick")
    path = critical_path(drivers, waves, time, "out0_b", edges[-1])
    body = "\n".join([f"vvdd vdd 0 dc {env.vdd} ac 1",
                      f"vvs vs 0 {run['vs']}",
                      "xbuffer0_b vdd 0 vs 0 p0_b out0_b tap0_b phase_buffer"])
    return edge_noise(env, "buffer_noise", body, waves, time, sorted(waves), path, owners,
                      carrier, frequency)


# BUDGET

REQUIRED = ("band", "vctrl", "vs", "kvs", "pfd_reset")


def budget(env, params, loop):
    """Random jitter at the carrier, 10 kHz to 20 MHz, of every source and in total.

    Every figure is an estimate from simulated sensitivities and device noise (BASIS). params
    holds the lock point at N = 16 (band, vctrl, vs) and the contract's kvs and pfd_reset.
    The result is also written to noise_budget.json in the bench's run folder.
    """
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise MeasurementError("parameters missing: " + ", ".join(missing))
    values = [float(params[key]) for key in REQUIRED[1:]]
    if not all(numpy.isfinite(v) and v > 0 for v in values):
        raise MeasurementError(f"lock point and gains must be positive numbers: {values}")
    # A fully-on nfet_g5v0d10v5 gets negative thermal noise in this kit, so .noise would read low.
    trapped = thick_oxide(read_cells(env.netlist))
    if trapped:
        raise MeasurementError("thick-oxide switches in " + ", ".join(trapped) + " spoil .noise")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    carrier = loop.n * loop.fref
    frequency = grid()

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        kicked = pool.submit(ring_kicks, env, params, carrier)
        pumped = pool.submit(pump_noise, env, params)
        switched = pool.submit(logic_edges, env, params, carrier)
        run = kicked.result()
        ring = analyse_kicks(run, carrier)
        if ring["linearity_pct"] > LINEARITY_LIMIT:
            raise MeasurementError(f"kicks are not small enough: double kicks miss by "
                                   f"{ring['linearity_pct']:.1f} %")
        nodes = pool.submit(ring_node_noise, env, params, ring["bias"])
        regulated = pool.submit(regulator_noise, env, params, ring)
        buffered = pool.submit(buffer_noise, env, run, carrier, frequency)
        logic = pool.submit(logic_noise, env, params, switched.result(), loop.fref, frequency)
        spectra = nodes.result()
        regulator_frequency, regulator_psd = regulated.result()
        pump_frequency, pump_psd = pumped.result()
        buffer_psd, buffer_details = buffered.result()
        logic_psd, logic_details = logic.result()

    # Ring
    split_spectra = [split(f, s, frequency) for f, s in spectra]
    white = numpy.array([w for w, _ in split_spectra])
    excess = numpy.array([x for _, x in split_spectra])
    free = ring_phase_psd(frequency, ring["phases"], ring["h"], ring["bias_phases"], white, excess)
    output = {"ring": free * numpy.abs(loop.error(frequency)) ** 2}

    # Filter resistor
    thermal = 4 * BOLTZMANN * (env.temp + 273.15) * loop.r
    output["resistor"] = thermal * numpy.abs(loop.from_resistor(frequency)) ** 2

    # Regulator
    vs_psd = on_grid(regulator_frequency, regulator_psd, frequency)
    output["regulator"] = vs_psd * numpy.abs(loop.from_vs(frequency, params["kvs"])) ** 2
    regulator_nv = math.sqrt(float(on_grid(regulator_frequency, regulator_psd, numpy.array([1e6]))[0])) * 1e9

    # Pump, on only while up and dn overlap
    duty = params["pfd_reset"] * loop.fref
    if not 0 < duty < 1:
        raise MeasurementError(f"pump duty {duty:g} is not a share of the period")
    pump_white, pump_excess = split(pump_frequency, pump_psd, frequency)
    # Gated white noise keeps the duty share of its power, and slow noise is scaled in
    # amplitude by the duty.
    current = duty * pump_white + duty ** 2 * pump_excess
    output["pump"] = current * numpy.abs(loop.from_pump(frequency)) ** 2

    # Detector, reference buffer and divider, at the reference input
    radian = (2 * math.pi * carrier) ** 2
    logic_total = logic_psd["pfd"] + logic_psd["divider"]
    output["pfd_divider"] = radian * logic_total * numpy.abs(loop.closed_loop(frequency)) ** 2

    # Phase buffers, outside the loop
    output["buffers"] = radian * buffer_psd

    jitters = {name: jitter(frequency, psd, carrier) * 1e12 for name, psd in output.items()}
    total = quadrature(jitters.values())
    details = {
        "pfd_ps": jitter(frequency, radian * logic_psd["pfd"] * numpy.abs(loop.closed_loop(frequency)) ** 2,
                         carrier) * 1e12,
        "divider_ps": jitter(frequency,
                             radian * logic_psd["divider"] * numpy.abs(loop.closed_loop(frequency)) ** 2,
                             carrier) * 1e12}
    h_fine = periodic(ring["phases"], ring["h"])
    result = {
        "basis": BASIS, "corner": env.corner, "carrier_hz": carrier, "band_hz": list(BAND),
        "frequency_hz": frequency.tolist(),
        "dbc": {name: dbc(psd).tolist() for name, psd in output.items()},
        "jitter_ps": jitters, "total_ps": total, "shares_ps": SHARES,
        "over_share": sorted(name for name, value in jitters.items() if value > SHARES[name]),
        "edge_white_fs": {edge["node"]: edge["white_fs"] for edge in logic_details + buffer_details},
        "figures": {
            "rj_ps": total,
            **{f"rj_{name}_ps": value for name, value in jitters.items()},
            "rj_pfd_ps": details["pfd_ps"], "rj_divider_ps": details["divider_ps"],
            "regulator_nv_1mhz": regulator_nv,
            "ring_free_dbc_1mhz": float(dbc(on_grid(frequency, free, numpy.array([1e6])))[0]),
            "isf_rms_rad_per_pc": float(numpy.sqrt(numpy.mean(h_fine ** 2))) * 1e-12,
            "isf_mean_rad_per_pc": float(numpy.mean(h_fine)) * 1e-12,
            "kick_linearity_pct": ring["linearity_pct"],
            "held_ring_mhz": ring["frequency"] / 1e6,
            "pump_duty_pct": duty * 100,
            "noise_cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before}}
    save(result, env.folder / "noise_budget.json")
    return result


def save(result, path):
    pathlib.Path(path).write_text(json.dumps(result, indent=1) + "\n")


def load(path):
    """A saved budget, checked for the parts that the plot needs."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"no budget at {path}")
    try:
        result = json.loads(path.read_text())
        frequency = numpy.asarray(result["frequency_hz"], dtype=float)
        curves = {name: numpy.asarray(values, dtype=float) for name, values in result["dbc"].items()}
        result["jitter_ps"], result["total_ps"], result["carrier_hz"], result["corner"], result["basis"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: garbled budget ({error})") from None
    if frequency.ndim != 1 or frequency.size < 2 or not curves or \
            any(c.shape != frequency.shape or not numpy.all(numpy.isfinite(c)) for c in curves.values()):
        raise MeasurementError(f"{path}: curves do not match the frequency grid")
    return result
