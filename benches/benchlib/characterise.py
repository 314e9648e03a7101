import math
from concurrent.futures import ThreadPoolExecutor

import numpy

import hold
import psr
from benchlib import pumprange, spice, tuning, wave
from benchlib.wave import MeasurementError

FREF = 40e6
DIVIDES = (12, 13, 14, 15, 16)
TOP = 16                    # N of the ripple figures, 640 MHz
BANDS = 8
CODES = 4
RESET_CODE = 1
DELTA = 0.02                # V either side of vdd for every supply sensitivity
SOURCE_OHM = 200
EDGE = 100e-12

# pump at held switches
HELD_SPAN = 0.005           # V either side of the vctrl asked for

# detector timing
PFD_RELEASE = 0.1e-9        # both inputs fall here
PFD_EVENT = 0.6e-9          # the leading input rises here
PFD_LEAD = 1.5e-9           # the trailing input rises this much later
PFD_STOP = 3.2e-9
PFD_STEP = 10e-12
PFD_PLATEAU = 0.5e-9        # the lone current is read over this time before the other edge
PLATEAU_DRIFT = 0.02

# detector and pump near lock: the charge of each event at fb - ref = -LOCK_LEAD and +LOCK_LEAD
LOCK_LEAD = 40e-12
LOCK_EDGES = (2e-9, 27e-9, 52e-9)   # fb's rising edges, a reference period apart; the
                            # first event is dropped and the last two must agree
LOCK_HIGH = 6e-9            # each input stays high this long
LOCK_WINDOW = 12.5e-9       # each event's charge is taken over this long,
LOCK_BEFORE = 1e-9          # from this long before its fb edge
LOCK_STEP = 20e-12
LOCK_SETTLED = 0.02e-15     # C, the last two events' charges agree this closely, plus 2 %
# The detector instance pfd starts in its reset state, with up and dn low. From an operating
# point with them half on, the pump's inner nodes start at the rails and bleed into vctrl for
# 30 ns, or dn stays asserted and the pump pulls vctrl before the first edge.
IDLE_LATCHES = ("v({pfd}.up_set)=0 v({pfd}.dn_set)=0 v({pfd}.up_latch)={vdd} "
                "v({pfd}.dn_latch)={vdd} v({pfd}.up_n)={vdd} v({pfd}.dn_n)={vdd}")

# filter
LPF_FREQUENCY = 100e3

# hold
HOLD_RAMP = (0.2, 0.6)      # c1's slew is timed between these shares of its end
HOLD_WINDOW = 0.99          # the resistances are fitted from where c1 first reaches this share of its end
HOLD_AGREEMENT = 1e-3       # V, fit against the hold bench at the first count
HOLD_ITERATIONS = 100
HOLD_RESISTANCE = (10.0, 1e8)   # ohm, range of the fitted resistances

# ring tables
# Two levels in every band bracket vmid and the lock points near it. The model holds a
# band's frequency beyond the grid, so the lower level sits below where vctrl swings in lock.
COARSE = (-0.03, 0.12)      # V from vmid
COARSE_REACH = 0.1          # V beyond a lock point that lies off the grid
STALL_GAP = 0.02            # V, closest level above a stall that the grid gets
WINDOW = 32                 # reference cycles of the logic's band count
COUNT_MARGIN = 0.005        # share of the target either side of the count's edges

# ring, buffers and dividers at 640 MHz
BUFFER_STOP = 34e-9
BUFFER_STEP = 30e-12
# vs, the ring frequency and the delays are read after this time. From the old start
# levels the first stages' gates came within 3 mV of their running level 25 to 30 ns in.
BUFFER_START = 24e-9
KICK_END = 1e-9
# The buffers' coupling capacitors run with their input side near 0.48 vs (tt) to 0.39 vs
# (ss, 1.71 V, -40 C) and their gate side near 0.50 vdd. Benches start them there.
INPUT_SHARE = 0.44
GATE_SHARE = 0.50
RING_CHECK = 0.02           # largest relative error of the ring from its target in that run
CLOCK_EDGE = 60e-12
CLOCK_DELAY = 0.5e-9
DIVIDER_STOP = 11e-9
DIVIDER_STEP = 20e-12
DIVIDER_START = 2e-9        # fb edges after this time are read

# ring against vdd at a held vs
LOAD_STEP = 0.05            # V on vdd
LOAD_AT = 40e-9             # s, when vdd steps
LOAD_SPAN = 250e-9          # s timed after the step
LOAD_MAX_STEP = 30e-12
# The buffers follow vdd promptly and through their quiet rail, whose gate filter (200 kohm,
# 520 fF) gives the slow part its time constant
LOAD_SLOW = 104e-9

# vdd into vctrl
COUPLING_L = 1e6            # H from the lock level to vctrl: a short at DC, open over the sweep

# rejection
RIPPLE_START, RIPPLE_STOP = 100e3, 50e6
RIPPLE_PER_DECADE = 400     # folded ripple peaks narrowly near multiples of fref
POLE_STOP = 1e9


# PUMP

def pump_table(env):
    """Control range and the pump's currents at trim code 1 against vctrl, from pumprange's sweep."""
    control = pumprange.control_range(env)
    table = spice.read_table(env.folder / "pumprange" / "data.txt", 4)
    vctrl = table[next(iter(table))]
    up, dn = -table["i(vup_meter)"], table["i(vdn_meter)"]
    # The table must be the sweep that gave the range.
    for current, expected in ((up, control.up), (dn, control.dn)):
        if abs(numpy.interp(control.vmid, vctrl, current) / expected - 1) > 1e-6:
            raise MeasurementError("pump sweep does not match its control range")
    return control, vctrl, up, dn


def held_pumps(name, code):
    """Bias and pump with up held on, and a second with dn held on, each fed from vdd_NAME."""
    supply = f"vdd_{name}"
    lines = []
    for side in ("up", "dn"):
        tag = f"{name}_{side}"
        on = {"up": side == "up", "upb": side != "up", "dn": side == "dn", "dnb": side != "dn",
              "icp0": code & 1, "icp1": code >> 1 & 1, "hold": False}
        lines += [f"xbias_{tag} {supply} 0 pd ib_cp_{tag} ib_reg_{tag} vmid_{tag} bias",
                  f"rib_reg_{tag} ib_reg_{tag} {supply} 10k"]
        lines += [f"r{pin}_{tag} {supply if level else 0} {pin}_{tag} 1k" for pin, level in on.items()]
        lines += [f"xcp_{tag} {supply} 0 up_{tag} upb_{tag} dn_{tag} dnb_{tag} ib_cp_{tag} "
                  f"icp0_{tag} icp1_{tag} hold_{tag} vmid_{tag} vctrl_{tag} c1_{tag} cp",
                  f"xlpf_{tag} vctrl_{tag} c1_{tag} 0 lpf",
                  f"vmeter_{tag} at vctrl_{tag} 0"]
    return lines


def held_currents(env, vctrl):
    """Up and dn currents (A) at vctrl for each trim code, and for code 1 at vdd -/+ DELTA."""
    copies = {f"code{code}": (env.vdd, code) for code in range(CODES)}
    copies.update({"low": (env.vdd - DELTA, RESET_CODE), "high": (env.vdd + DELTA, RESET_CODE)})
    lines = ["vpd pd 0 0", f"vat at 0 {vctrl}"]
    for name, (supply, code) in copies.items():
        lines.append(f"vsupply_{name} vdd_{name} 0 {supply}")
        lines += held_pumps(name, code)
    lines.append(f".dc vat {vctrl - HELD_SPAN} {vctrl + HELD_SPAN} {HELD_SPAN}")
    vectors = [f"i(vmeter_{name}_{side})" for name in copies for side in ("up", "dn")]
    data = spice.run(env, "pump_held", "\n".join(lines), vectors)
    middle = numpy.argmin(numpy.abs(data[next(iter(data))] - vctrl))
    return {name: (-data[f"i(vmeter_{name}_up)"][middle], data[f"i(vmeter_{name}_dn)"][middle])
            for name in copies}


def trim_ratios(currents):
    """Current at each code over code 1, the mean of up and dn."""
    base = currents.get(f"code{RESET_CODE}")
    if base is None or min(base) <= 0:
        raise MeasurementError("no positive current at the reset code")
    ratios = []
    for code in range(CODES):
        if f"code{code}" not in currents:
            raise MeasurementError(f"trim code {code} is missing")
        up, dn = currents[f"code{code}"]
        ratios.append((up / base[0] + dn / base[1]) / 2)
    return ratios


def icp_r(currents, r):
    """Pump current at the reset code, the mean of up and dn, times the filter's R (V)."""
    base = currents.get(f"code{RESET_CODE}")
    if base is None or len(base) != 2:
        raise MeasurementError("no up and dn current at the reset code")
    up, dn = (float(current) for current in base)
    if not all(math.isfinite(value) and value > 0 for value in (up, dn, r)):
        raise MeasurementError(f"Icp R needs positive currents and R: up {up!r}, dn {dn!r}, R {r!r}")
    return (up + dn) / 2 * r


def relative_slope(low, high, step):
    """(high - low) / (2 step) over their mean, per volt."""
    if not (step > 0 and low > 0 and high > 0):
        raise MeasurementError("supply sensitivity needs positive currents and step")
    return (high - low) / (2 * step) / ((high + low) / 2)


# DETECTOR

def detector_copy(name, supply, ref, fb):
    """One copy of bias, detector, pump at code 1 and filter on supply, its inputs through
    SOURCE_OHM from the nodes ref and fb, its vctrl held at node at through vmeter_NAME."""
    return [f"rref_{name} {ref} ref_{name} {SOURCE_OHM}",
            f"rfb_{name} {fb} fb_{name} {SOURCE_OHM}",
            f"xbias_{name} {supply} 0 pd ib_cp_{name} ib_reg_{name} vmid_{name} bias",
            f"rib_reg_{name} ib_reg_{name} {supply} 10k",
            f"xpfd_{name} {supply} 0 ref_{name} fb_{name} up_{name} upb_{name} dn_{name} dnb_{name} pfd",
            f"ricp0_{name} {supply} icp0_{name} 1k",
            f"ricp1_{name} 0 icp1_{name} 1k",
            f"rhold_{name} 0 hold_{name} 1k",
            f"xcp_{name} {supply} 0 up_{name} upb_{name} dn_{name} dnb_{name} ib_cp_{name} "
            f"icp0_{name} icp1_{name} hold_{name} vmid_{name} vctrl_{name} c1_{name} cp",
            f"xlpf_{name} vctrl_{name} c1_{name} 0 lpf",
            f"vmeter_{name} at vctrl_{name} 0"]


def detector_deck(env, vctrl):
    """Detector and pump at vdd - DELTA and vdd + DELTA, once with ref leading fb and once
    with fb leading ref.

    The inputs start high, so every copy solves its operating point in the same state,
    and fall before the event.
    """
    copies = {(supply, lead): value for supply, value in (("low", env.vdd - DELTA), ("high", env.vdd + DELTA))
              for lead in ("ref", "fb")}
    lines = ["vpd pd 0 0", f"vat at 0 {vctrl}"]
    for name, rise in (("first", PFD_EVENT), ("second", PFD_EVENT + PFD_LEAD)):
        lines.append(f"v{name} {name} 0 pwl(0 {env.vdd} {PFD_RELEASE} {env.vdd} {PFD_RELEASE + EDGE} 0 "
                     f"{rise} 0 {rise + EDGE} {env.vdd})")
    for (supply, lead), value in copies.items():
        name = f"{supply}_{lead}"
        high = f"vdd_{name}"
        ref, fb = ("first", "second") if lead == "ref" else ("second", "first")
        lines += [f"vsupply_{name} {high} 0 {value}"] + detector_copy(name, high, ref, fb)
    lines += [".options method=trap", f".tran 1p {PFD_STOP} 0 {PFD_STEP}"]
    vectors = []
    for supply, lead in copies:
        name = f"{supply}_{lead}"
        vectors += [f"v(ref_{name})", f"v(fb_{name})", f"v(upb_{name})", f"v(dn_{name})", f"i(vmeter_{name})"]
    return "\n".join(lines), copies, vectors


def interval(t, v, level, start, asserted_high):
    """First span after start where v is asserted, bounded by interpolated crossings."""
    on, off = ("rise", "fall") if asserted_high else ("fall", "rise")
    begin = wave.crossings(t, v, level, on)
    begin = begin[begin >= start]
    if begin.size == 0:
        raise MeasurementError(f"no assertion after {start:g} s")
    end = wave.crossings(t, v, level, off)
    end = end[end > begin[0]]
    if end.size == 0:
        raise MeasurementError(f"assertion at {begin[0]:g} s does not end")
    return begin[0], end[0]


def plateau(t, current, stop, span=PFD_PLATEAU):
    """Mean current over span before stop, refused when the halves of the span disagree."""
    halves = [wave.mean(t, current, stop - span, stop - span / 2), wave.mean(t, current, stop - span / 2, stop)]
    value = (halves[0] + halves[1]) / 2
    if value == 0 or abs(halves[1] - halves[0]) > PLATEAU_DRIFT * abs(value):
        raise MeasurementError(f"pump current not settled before {stop:g} s")
    return value


def detector_timing(t, leading, trailing, current, leading_gate, trailing_gate, level, supply,
                    start=PFD_RELEASE + EDGE):
    """Delay from the leading input's edge to the start of its pump current, and the overlap.

    current is the pump's current from the leading input's switch, positive while it flows
    alone. Its start is where a step of its settled value would have delivered the same
    charge by the trailing edge, which rides over the switch's charge injection and the
    solver's ringing. The overlap is the time both switch gates are asserted, each gate
    given as (waveform, asserted_high) and timed at half the supply. Input edges are timed
    at level.
    """
    t = numpy.asarray(t, dtype=float)
    current = numpy.asarray(current, dtype=float)

    def edge(signal):
        times = wave.crossings(t, signal, level, "rise")
        times = times[times >= start]
        if times.size == 0:
            raise MeasurementError(f"no input edge after {start:g} s")
        return times[0]

    first, second = edge(leading), edge(trailing)
    if not first < second:
        raise MeasurementError("the inputs arrive in the wrong order")
    settled = plateau(t, current, second)
    if not settled > 0:
        raise MeasurementError(f"pump current {settled:.3g} A does not flow the right way")
    charge = wave.mean(t, current, first, second) * (second - first)
    begin = second - charge / settled
    if not first < begin < second:
        raise MeasurementError("pump current starts outside the event")

    spans = [interval(t, gate, supply / 2, first, asserted_high=high)
             for gate, high in (leading_gate, trailing_gate)]
    overlap = min(spans[0][1], spans[1][1]) - max(spans[0][0], spans[1][0])
    if not overlap > 0:
        raise MeasurementError("up and dn never overlap")
    return {"delay": begin - first, "overlap": overlap, "current": settled}


def detector(env, vctrl):
    """Detector timing at vdd - DELTA and vdd + DELTA, for ref to up and for fb to dn."""
    body, copies, vectors = detector_deck(env, vctrl)
    data = spice.run(env, "detector", body, vectors)
    t = data["time"]
    wave.written_end(t, PFD_STOP)
    result = {}
    for (supply, lead), value in copies.items():
        name = f"{supply}_{lead}"
        up, dn = (data[f"v(upb_{name})"], False), (data[f"v(dn_{name})"], True)
        inputs = [data[f"v(ref_{name})"], data[f"v(fb_{name})"]]
        # net current into vctrl is up less dn
        current = -data[f"i(vmeter_{name})"]
        if lead == "ref":
            result[supply, lead] = detector_timing(t, *inputs, current, up, dn, env.vdd / 2, value)
        else:
            result[supply, lead] = detector_timing(t, *inputs[::-1], -current, dn, up, env.vdd / 2, value)
    return result


def lock_deck(env, vctrl):
    """Detector and pump at vdd, held at vctrl, with fb LOCK_LEAD before and after ref at
    every event."""
    stop = LOCK_EDGES[-1] + LOCK_WINDOW

    def source(shift):
        points = ["0 0"]
        for edge in LOCK_EDGES:
            rise = edge + shift
            points += [f"{rise} 0 {rise + EDGE} {env.vdd}",
                       f"{rise + LOCK_HIGH} {env.vdd} {rise + LOCK_HIGH + EDGE} 0"]
        return "pwl(" + " ".join(points) + ")"

    lines = ["vpd pd 0 0", f"vat at 0 {vctrl}", f"vdd vdd 0 {env.vdd}"]
    vectors = []
    for name, lag in (("early", -LOCK_LEAD), ("late", LOCK_LEAD)):
        lines += [f"vref_{name} ref_src_{name} 0 {source(-lag)}",
                  f"vfb_{name} fb_src_{name} 0 {source(0.0)}"]
        lines += detector_copy(name, "vdd", f"ref_src_{name}", f"fb_src_{name}")
        vectors += [f"v(ref_{name})", f"v(fb_{name})", f"i(vmeter_{name})"]
        lines.append(".ic " + IDLE_LATCHES.format(pfd=f"xpfd_{name}", vdd=env.vdd))
    lines += [".options method=trap klu", f".tran 1p {stop} 0 {LOCK_STEP}"]
    return "\n".join(lines), vectors, stop


def event_charges(t, ref, fb, current, level, window=LOCK_WINDOW):
    """fb minus ref at each event, and the charge into vctrl over the window that starts
    LOCK_BEFORE ahead of the event's fb edge."""
    ref_edges = wave.crossings(t, ref, level, "rise")
    fb_edges = wave.crossings(t, fb, level, "rise")
    if ref_edges.size != fb_edges.size or fb_edges.size < 2:
        raise MeasurementError(f"{ref_edges.size} ref and {fb_edges.size} fb edges")
    charges = []
    for edge in fb_edges:
        start = edge - LOCK_BEFORE
        charges.append(wave.mean(t, current, start, start + window) * window)
    return fb_edges - ref_edges, numpy.array(charges)


def lock_offset(early, late, settled=LOCK_SETTLED):
    """fb minus ref at which the detector and pump deliver no charge, and the charge per
    second of lag there (the pump current), from the events of a copy with fb early and a
    copy with fb late. Each copy is (lags, charges) of three or more events; the last two
    must agree, and their mean is taken."""
    points = []
    for lags, charges in (early, late):
        lags, charges = numpy.asarray(lags, dtype=float), numpy.asarray(charges, dtype=float)
        if lags.shape != charges.shape or lags.size < 3:
            raise MeasurementError("each copy needs three or more events")
        if abs(charges[-1] - charges[-2]) > settled + 0.02 * abs(charges[-1]):
            raise MeasurementError(f"event charges {charges[-2]:.3g} and {charges[-1]:.3g} C "
                                   f"are not settled")
        points.append((float(numpy.mean(lags[-2:])), float(numpy.mean(charges[-2:]))))
    (lag0, charge0), (lag1, charge1) = points
    if not lag1 > lag0:
        raise MeasurementError("the late copy's fb is not later than the early copy's")
    slope = (charge1 - charge0) / (lag1 - lag0)
    if not slope > 0:
        raise MeasurementError("a later fb does not give more up charge")
    return lag0 - charge0 / slope, slope


def near_lock(env, vctrl):
    """Static phase offset (fb minus ref) and gain of the detector and pump at vctrl."""
    body, vectors, stop = lock_deck(env, vctrl)
    data = spice.run(env, "detector_lock", body, vectors)
    t = data["time"]
    wave.written_end(t, stop)
    copies = []
    for name in ("early", "late"):
        # net current into vctrl is up less dn
        copies.append(event_charges(t, data[f"v(ref_{name})"], data[f"v(fb_{name})"],
                                    -data[f"i(vmeter_{name})"], env.vdd / 2))
    offset, gain = lock_offset(*copies)
    return {"offset": offset, "gain": gain, "vctrl": vctrl}


def calibrated_fb_delay(reference_delay, reset, up, dn, offset):
    """fb delay that puts the model's detector at the measured static offset.

    The model starts up at ref + reference_delay and dn at fb + fb_delay and clears both reset
    after the later one, so with fb lagging it delivers up (lag + fb_delay - reference_delay)
    + (up - dn) reset per event, which is zero at lag = reference_delay - fb_delay
    - (1 - dn / up) reset.
    """
    if not (up > 0 and dn > 0 and reset > 0):
        raise MeasurementError("the calibration needs positive currents and reset pulse")
    return reference_delay - (1 - dn / up) * reset - offset


def sensitivity(low, high, step=DELTA):
    """Change per volt from values at vdd - step and vdd + step."""
    if not (numpy.isfinite(low) and numpy.isfinite(high) and step > 0):
        raise MeasurementError("sensitivity needs two numbers and a positive step")
    return (high - low) / (2 * step)


# FILTER

def filter_values(omega, both_c2, both_c1, alone_r):
    """R, C1 and C2 from source currents of two filters at one frequency.

    both_c2 and both_c1 are the currents of the sources on vctrl and c1 with both nodes
    driven alike, so no current flows in R; alone_r is the source current on vctrl with c1
    held. Currents flow from each source into the filter as negative numbers.
    """
    c2 = -complex(both_c2).imag / omega
    c1 = -complex(both_c1).imag / omega
    conductance = -complex(alone_r).real
    if not (c1 > 0 and c2 > 0 and conductance > 0):
        raise MeasurementError(f"filter values are not positive: C1 {c1:.3g}, C2 {c2:.3g}, G {conductance:.3g}")
    return 1 / conductance, c1, c2


def filter_cell(env, bias):
    lines = [f"vboth_c2 both_vctrl 0 dc {bias} ac 1",
             f"vboth_c1 both_c1 0 dc {bias} ac 1",
             "xlpf_both both_vctrl both_c1 0 lpf",
             f"valone_r alone_vctrl 0 dc {bias} ac 1",
             f"valone_c1 alone_c1 0 dc {bias}",
             "xlpf_alone alone_vctrl alone_c1 0 lpf",
             f".ac dec 2 {LPF_FREQUENCY} {10 * LPF_FREQUENCY}"]
    vectors = ["real(i(vboth_c2))", "imag(i(vboth_c2))", "real(i(vboth_c1))", "imag(i(vboth_c1))",
               "real(i(valone_r))", "imag(i(valone_r))"]
    data = spice.run(env, "filter", "\n".join(lines), vectors)
    if abs(data["frequency"][0] / LPF_FREQUENCY - 1) > 1e-9:
        raise MeasurementError("filter sweep does not start at its frequency")

    def current(name):
        return complex(data[f"real(i({name}))"][0], data[f"imag(i({name}))"][0])

    return filter_values(2 * math.pi * LPF_FREQUENCY, current("vboth_c2"), current("vboth_c1"),
                         current("valone_r"))


# HOLD

def hold_response(t, start, slew, r_c1, r_vctrl, target, r, c1, c2):
    """vctrl and c1 from a discharged filter when the hold buffer drives them from start.

    Both nodes rise at slew while the buffer's drive through r_c1 into c1 and r_vctrl into
    vctrl would take more current than slew moves on C1 + C2. From there they relax to
    target through those resistances, with R between them.
    """
    t = numpy.asarray(t, dtype=float)
    level = max(target - slew * (c1 + c2) / (1 / r_c1 + 1 / r_vctrl), 0.0)
    knee = start + level / slew
    matrix = numpy.array([[-(1 / r + 1 / r_vctrl) / c2, 1 / (r * c2)],
                          [1 / (r * c1), -(1 / r + 1 / r_c1) / c1]])
    rates, modes = numpy.linalg.eig(matrix)
    weights = numpy.linalg.solve(modes, [level - target, level - target])
    decay = numpy.exp(numpy.outer(numpy.maximum(t - knee, 0.0), rates.real)) * weights.real
    relaxed = target + decay @ modes.real.T
    ramp = slew * numpy.clip(t - start, 0.0, knee - start)
    after = t >= knee
    return numpy.where(after, relaxed[:, 0], ramp), numpy.where(after, relaxed[:, 1], ramp)


def fit_hold(t, vctrl, c1_node, r, c1, c2):
    """hold_slew and hold_start from c1's ramp, then hold_r_c1, hold_r_vctrl and the target
    that fit both nodes once c1 nears its end.

    vctrl has its own narrow switch, so its resistance is fitted apart from c1's.
    """
    t, vctrl, c1_node = (numpy.asarray(x, dtype=float) for x in (t, vctrl, c1_node))
    if not (t.ndim == 1 and t.size > 10 and vctrl.shape == t.shape and c1_node.shape == t.shape):
        raise MeasurementError("hold waveforms must be equal 1-D arrays")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(vctrl))
            and numpy.all(numpy.isfinite(c1_node))):
        raise MeasurementError("hold waveform holds a value that is not a number")
    end = c1_node[-1]
    if not end > 0.1:
        raise MeasurementError(f"c1 ends at {end:.3g} V: the hold buffer did not drive")

    # slew from c1's ramp
    low, high = (wave.crossings(t, c1_node, share * end) for share in HOLD_RAMP)
    if low.size == 0 or high.size == 0 or not high[0] > low[0]:
        raise MeasurementError("c1 does not ramp up to its end")
    slew = (HOLD_RAMP[1] - HOLD_RAMP[0]) * end / (high[0] - low[0])
    start = max(low[0] - (HOLD_RAMP[0] * end - c1_node[0]) / slew, t[0])

    # resistances and target from the tail
    first = numpy.nonzero(c1_node >= HOLD_WINDOW * end)[0][0]
    if t.size - first < 10:
        raise MeasurementError("c1 reaches its end too late in the run to fit")
    window = slice(first, None)

    def residual(point):
        r_c1, r_vctrl, target = math.exp(point[0]), math.exp(point[1]), point[2]
        model = hold_response(t[window], start, slew, r_c1, r_vctrl, target, r, c1, c2)
        return numpy.concatenate([model[0] - vctrl[window], model[1] - c1_node[window]])

    # coarse grid, then Levenberg-Marquardt steps on log resistances and the target
    # Where a node settles through R alone its own resistance is barely seen, and a step
    # along that flat direction would run off, so both stay inside HOLD_RESISTANCE.
    low_bound = numpy.array([math.log(HOLD_RESISTANCE[0])] * 2 + [end - 0.1])
    high_bound = numpy.array([math.log(HOLD_RESISTANCE[1])] * 2 + [end + 0.1])
    best = None
    for r_c1 in numpy.logspace(1, 6, 31):
        for r_vctrl in numpy.logspace(1, 7, 37):
            for target in numpy.linspace(end - 0.03, end + 0.03, 13):
                point = numpy.array([math.log(r_c1), math.log(r_vctrl), target])
                cost = float(numpy.sum(residual(point) ** 2))
                if best is None or cost < best[0]:
                    best = (cost, point)
    cost, point = best
    damping = 1e-3
    steps = numpy.array([1e-6, 1e-6, 1e-7])
    for _ in range(HOLD_ITERATIONS):
        base = residual(point)
        jacobian = numpy.stack([(residual(point + step * unit) - base) / step
                                for step, unit in zip(steps, numpy.eye(3))], axis=1)
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ base
        scale = numpy.diag(numpy.maximum(numpy.diag(normal), 1e-9 * numpy.max(numpy.diag(normal)) + 1e-300))
        while damping < 1e12:
            trial = point - numpy.linalg.solve(normal + damping * scale, gradient)
            trial = numpy.clip(trial, low_bound, high_bound - steps)
            trial_cost = float(numpy.sum(residual(trial) ** 2))
            if trial_cost < cost:
                break
            damping *= 4
        else:
            break
        settled = numpy.all(numpy.abs(trial - point) < steps)
        point, cost, damping = trial, trial_cost, max(damping / 3, 1e-9)
        if settled:
            break
    r_c1, r_vctrl, target = math.exp(point[0]), math.exp(point[1]), float(point[2])
    return {"hold_slew": float(slew), "hold_start": float(start), "hold_r_c1": r_c1,
            "hold_r_vctrl": r_vctrl, "target": target}


def hold_run(env, lpf):
    """Bias, pump in hold and filter from pd release, as the hold bench runs them, and the fit."""
    data = spice.run(env, "hold", hold.deck(env.vdd), ["v(vctrl)", "v(c1)", "v(vmid)"])
    t = data["time"]
    wave.written_end(t, hold.STOP)
    r, c1, c2 = lpf
    fit = fit_hold(t, data["v(vctrl)"], data["v(c1)"], r, c1, c2)
    bench = hold.error_at(t, data["v(vctrl)"], data["v(vmid)"], hold.COUNT_START)
    model_vctrl, _ = hold_response([hold.COUNT_START], fit["hold_start"], fit["hold_slew"], fit["hold_r_c1"],
                                   fit["hold_r_vctrl"], fit["target"], r, c1, c2)
    vmid = numpy.interp(hold.COUNT_START, t, data["v(vmid)"])
    model = 1e3 * abs(model_vctrl[0] - vmid)
    if abs(model - bench) > 1e3 * HOLD_AGREEMENT:
        raise MeasurementError(f"hold fit gives {model:.3g} mV at the first count, the bench {bench:.3g} mV")
    # pd is released 110 ps into the hold deck
    fit["hold_start"] = max(fit["hold_start"] - 110e-12, 0.0)
    fit.update(error_mv=bench, fit_error_mv=model)
    return fit


# RING TABLES

def searched_band(frequencies, target, slow=None):
    """Band that the logic's binary search at vmid picks: it keeps a bit while the ring is slow.

    slow(frequency) decides each step; by default the ring is slow below target.
    """
    if len(frequencies) != BANDS:
        raise MeasurementError(f"{len(frequencies)} bands at vmid, expected {BANDS}")
    slow = slow or (lambda frequency: frequency < target)
    band = 0
    for bit in reversed(range(3)):
        trial = band | 1 << bit
        if slow(frequencies[trial]):
            band = trial
    return band


def candidate_bands(frequencies, target):
    """Every band the search can end in when the logic's count of 32 may read either way.

    A ring between 31/32 of target and target counts 31 or 32 fb edges in the window,
    depending on where its edges fall, and the logic keeps the bit only on 31.
    """
    if len(frequencies) != BANDS:
        raise MeasurementError(f"{len(frequencies)} bands at vmid, expected {BANDS}")
    low, high = (WINDOW - 1) / WINDOW * target * (1 - COUNT_MARGIN), target * (1 + COUNT_MARGIN)
    ends = {0}
    for bit in reversed(range(3)):
        following = set()
        for band in ends:
            frequency = frequencies[band | 1 << bit]
            if frequency < high:
                following.add(band | 1 << bit)
            if frequency > low:
                following.add(band)
        ends = following
    return sorted(ends)


def curve(points, band):
    """(vctrl, frequency, vs, current) arrays of one band's runs, sorted by vctrl."""
    rows = sorted((p["vctrl"], p["frequency"], p["vs"], p["current"]) for p in points if p["band"] == band)
    if not rows:
        raise MeasurementError(f"no runs in band {band}")
    return tuple(numpy.array(column, dtype=float) for column in zip(*rows))


def estimate(points, band, target):
    """vctrl where the band's runs, joined by straight lines, reach target."""
    vctrl, frequency, _, _ = curve(points, band)
    running = frequency > 0
    vctrl, frequency = vctrl[running], frequency[running]
    if vctrl.size < 2:
        raise MeasurementError(f"band {band} runs at fewer than two points")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError(f"band {band} does not rise with vctrl")
    if target <= frequency[0] or target >= frequency[-1]:
        index = 0 if target <= frequency[0] else -2
        slope = (frequency[index + 1] - frequency[index]) / (vctrl[index + 1] - vctrl[index])
        return float(vctrl[index] + (target - frequency[index]) / slope)
    return float(numpy.interp(target, frequency, vctrl))


def lock_point(points, band, target):
    """vctrl, vs and ring current at target, with df/dvctrl, df/dvs and dI/dvs there, from the
    two runs of the band that bracket target; None when no two do."""
    vctrl, frequency, vs, current = curve(points, band)
    bracket = numpy.nonzero((frequency[:-1] > 0) & (frequency[:-1] < target) & (frequency[1:] >= target))[0]
    if bracket.size == 0:
        return None
    k = bracket[0]
    if vs[k + 1] <= vs[k]:
        raise MeasurementError(f"vs does not rise with vctrl in band {band}")
    share = (target - frequency[k]) / (frequency[k + 1] - frequency[k])
    return {"band": band, "vctrl": float(vctrl[k] + share * (vctrl[k + 1] - vctrl[k])),
            "vs": float(vs[k] + share * (vs[k + 1] - vs[k])),
            "current": float(current[k] + share * (current[k + 1] - current[k])),
            "kvco": float((frequency[k + 1] - frequency[k]) / (vctrl[k + 1] - vctrl[k])),
            "kvs": float((frequency[k + 1] - frequency[k]) / (vs[k + 1] - vs[k])),
            "conductance": float((current[k + 1] - current[k]) / (vs[k + 1] - vs[k])),
            "span": float(vctrl[k + 1] - vctrl[k])}


def looked_up(grid, row, vctrl):
    """Frequency at vctrl between grid levels, as the model's table gives it: held at the ends,
    and 0 on a segment with a stalled end."""
    grid = numpy.asarray(grid, dtype=float)
    row = numpy.asarray(row, dtype=float)
    if grid.ndim != 1 or grid.shape != row.shape or grid.size < 2 or numpy.any(numpy.diff(grid) <= 0):
        raise MeasurementError("a table needs two or more rising levels and a value at each")
    if vctrl <= grid[0] or vctrl >= grid[-1]:
        return float(row[0] if vctrl <= grid[0] else row[-1])
    k = int(numpy.searchsorted(grid, vctrl, side="right")) - 1
    if row[k] <= 0 or row[k + 1] <= 0:
        return 0.0
    return float(row[k] + (row[k + 1] - row[k]) * (vctrl - grid[k]) / (grid[k + 1] - grid[k]))


def table(points, grid):
    """Frequency of every band at every grid point.

    A band is run at only some grid points. Its other entries are straight lines between
    its own runs, which is what the model does between grid points anyway, so every band
    must have runs at both ends of the grid.
    """
    grid = numpy.asarray(grid, dtype=float)
    rows = []
    for band in range(BANDS):
        vctrl, frequency, _, _ = curve(points, band)
        if vctrl[0] > grid[0] + 1e-9 or vctrl[-1] < grid[-1] - 1e-9:
            raise MeasurementError(f"band {band} was not run at both ends of the grid")
        rows.append(numpy.interp(grid, vctrl, frequency).tolist())
    return rows


class Rings:
    """Ring runs of one corner, every band at every level of a shared vctrl grid."""

    def __init__(self, env, vmid, control, sweep=None):
        # One sweep for every run, so that each point starts from the points already known.
        self.sweep = sweep or tuning.Sweep(env)
        self.vmid = vmid
        self.control = control
        self.grid = []
        self.points = []
        self.extend([vmid + step for step in COARSE])

    @property
    def at_vmid(self):
        """Each band's frequency at vmid as the model reads its table there."""
        grid, rows = self.table()
        return [looked_up(grid, row, self.vmid) for row in rows]

    def extend(self, levels):
        """Runs of every band at new grid levels, kept inside the control range."""
        levels = sorted({round(min(max(v, self.control.low), self.control.high), 4) for v in levels}
                        - set(self.grid))
        if not levels:
            return
        self.points += self.sweep.points([(band, v) for band in range(BANDS) for v in levels])
        self.grid = sorted(self.grid + levels)
        # The model stalls the ring over a whole grid segment with a stalled end, so a stall
        # below vmid gets a level halfway up, or the model would see it next to vmid.
        stalled = [v for v in levels if v < self.vmid
                   and any(p["vctrl"] == v and p["frequency"] <= 0 for p in self.points)]
        above = [v for v in self.grid if v > max(stalled, default=self.vmid)]
        if stalled and above[0] - max(stalled) > STALL_GAP:
            self.extend([(max(stalled) + above[0]) / 2])

    def locks(self, wanted):
        """Lock points of (N, band) pairs, each between two grid levels.

        A lock point off the grid first widens the grid by COARSE_REACH beyond it.
        """
        guesses = [estimate(self.points, band, n * FREF) for n, band in wanted]
        levels = []
        if max(guesses) > self.grid[-1]:
            levels.append(max(guesses) + COARSE_REACH)
        if min(guesses) < self.grid[0]:
            levels.append(min(guesses) - COARSE_REACH)
        self.extend(levels)
        locks = {}
        for n, band in wanted:
            lock = lock_point(self.points, band, n * FREF)
            if lock is None:
                raise MeasurementError(f"band {band} does not reach {n * FREF / 1e6:g} MHz "
                                       "inside the control range")
            locks[n, band] = lock
        return locks

    def table(self):
        return self.grid, table(self.points, self.grid)


# PHASE BUFFERS AND DIVIDER

def buffer_supply(phase, swapped=False):
    """Which supply of the buffer runs feeds phase's buffer: high for 0 to 3, low for 4 to 7,
    the other way round when swapped."""
    return "high" if (phase < 4) != swapped else "low"


def buffer_start(vs, vdd, within=""):
    """.ic terms that start the ring phases at vs / 2 and every buffer's coupling capacitor
    near its running charge; within names the instance that holds them (with its dot)."""
    return " ".join(f"v({within}p{k})={vs / 2:.4f} v({within}xbuffer{k}.pin)={vs * INPUT_SHARE:.4f} "
                    f"v({within}xbuffer{k}.g)={vdd * GATE_SHARE:.4f}" for k in range(8))


def buffers_deck(env, band, vctrl, vs, swapped=False):
    """Regulator and ring at vctrl with buffers 0 to 3 on vdd + DELTA and 4 to 7 on vdd - DELTA,
    or the other way round when swapped.

    Each buffer has its sampler and a prescaler dummy on its tap, which loads like the prescaler. The
    deck also holds psr's calibration of the kit's passives.
    """
    groups = {"high": env.vdd + DELTA, "low": env.vdd - DELTA}
    lines = [psr.regulator(env, vctrl), psr.levels(env, band),
             f"vkick kick_src 0 pwl(0 {env.vdd} {KICK_END} {env.vdd} {KICK_END + 100e-12} 0)",
             "rkick kick_src kick 1k",
             "xring vs 0 band0 band1 band2 kick p0 p1 p2 p3 p4 p5 p6 p7 ring_core"]
    for name, supply in groups.items():
        lines.append(f"vsupply_{name} vdd_{name} 0 {supply}")
    for k in range(8):
        name = buffer_supply(k, swapped)
        lines += [f"xbuffer{k} vdd_{name} 0 vs 0 p{k} out{k} tap{k} phase_buffer",
                  f"xsampler{k} vdd_{name} 0 out{k} sampler_load",
                  f"cw_out{k} out{k} 0 10f",
                  f"cw_tap{k} tap{k} 0 4f",
                  f"xdummy{k} vdd_{name} 0 tap{k} prescaler_dummy"]
    # Every ring phase and input stage output starts at its mean level, so that the buffers'
    # coupling capacitors start near their running charge.
    phases = buffer_start(vs, env.vdd)
    lines.append(psr.calibration())
    lines += [".options method=trap noopiter klu rshunt=1e10",
              f".ic v(vs)={vs:.4f} {phases}",
              f".tran 5p {BUFFER_STOP} 0 {BUFFER_STEP}"]
    vectors = ["v(vs)"] + [f"v(p{k})" for k in range(8)] + [f"v(out{k})" for k in range(8)]
    vectors += ["i(vcal0)", "i(vcal1)", "i(vcalc)"]
    return "\n".join(lines), groups, vectors


def divider_deck(env, period):
    """Prescaler and counters at N = 16 on vdd - DELTA and on vdd + DELTA, each clocked from its
    own supply's levels through SOURCE_OHM into a node loaded like out0, with fb on a detector."""
    groups = {"high": env.vdd + DELTA, "low": env.vdd - DELTA}
    width = period / 2 - CLOCK_EDGE
    lines = [f"vvdd vdd 0 {env.vdd}", "rm4 m4 vdd 1k", "ra0 a0 0 1k", "ra1 a1 0 1k", "rref ref 0 1k"]
    for name, supply in groups.items():
        lines += [f"vsupply_{name} vdd_{name} 0 {supply}",
                  f"vclock_{name} clock_{name} 0 pulse(0 {supply} {CLOCK_DELAY} {CLOCK_EDGE} {CLOCK_EDGE} "
                  f"{width:.6e} {period:.6e})",
                  f"rclock_{name} clock_{name} out_{name} {SOURCE_OHM}",
                  f"xsampler_{name} vdd_{name} 0 out_{name} sampler_load",
                  f"cw_out_{name} out_{name} 0 15f",
                  f"xprescaler_{name} vdd_{name} 0 out_{name} mc_{name} prescaled_{name} prescaler",
                  f"xswallow_{name} vdd_{name} 0 prescaled_{name} m4 a0 a1 mc_{name} fb_{name} swallow",
                  f"cw_fb_{name} fb_{name} 0 20f",
                  f"xpfd_{name} vdd 0 ref fb_{name} up_{name} upb_{name} dn_{name} dnb_{name} pfd"]
    # The counters start at count 3 with fb low, so fb rises on the second prescaler edge,
    # after the prescaler has run a few clock cycles, and not up to a whole fb period later.
    lines.append(".ic " + " ".join(f"v(xswallow_{name}.s0)=0 v(xswallow_{name}.s1)={supply} v(xswallow_{name}.sf)=0"
                                   for name, supply in groups.items()))
    lines += [".options method=trap noopiter klu rshunt=1e10",
              f".tran 5p {DIVIDER_STOP} 0 {DIVIDER_STEP}"]
    vectors = []
    for name in groups:
        vectors += [f"v(out_{name})", f"v(prescaled_{name})", f"v(fb_{name})"]
    return "\n".join(lines), groups, vectors


def latest(edges, times):
    """Latest of edges before each of times."""
    index = numpy.searchsorted(edges, times) - 1
    if numpy.any(index < 0):
        raise MeasurementError("an edge comes before any edge of the stage that drives it")
    return edges[index]


def both_edges(t, v, level):
    return numpy.sort(numpy.concatenate([wave.crossings(t, v, level, "rise"),
                                         wave.crossings(t, v, level, "fall")]))


def stage_delays(t, source, output, source_level, output_level, start, period):
    """Times of the rising output edges after start, and the delay of each from the latest
    source edge before it.

    Each output edge must follow a source edge of the same sense, so a delay over half a
    period reads short.
    """
    outputs = wave.crossings(t, output, output_level, "rise")
    outputs = outputs[outputs >= start]
    if outputs.size == 0:
        raise MeasurementError(f"no output edge after {start:g} s")
    rising = latest(wave.crossings(t, source, source_level, "rise"), outputs)
    falling = latest(wave.crossings(t, source, source_level, "fall"), outputs)
    after_rising = rising > falling
    if after_rising.any() and not after_rising.all():
        raise MeasurementError("output edges follow source edges of both senses")
    delays = outputs - numpy.maximum(rising, falling)
    if numpy.any(delays >= period / 2):
        raise MeasurementError(f"delay {delays.max():.3g} s is not under half of the {period:.3g} s period")
    return outputs, delays


def chain_delay(t, clock, prescaled, fb, clock_level, level, start, period):
    """Mean delay from the clock edge that starts each fb edge after start, through the prescaler.

    The prescaler's output edge is the latest before fb, and its clock edge the latest
    before that, of either sense.
    """
    fb_edges = wave.crossings(t, fb, level, "rise")
    fb_edges = fb_edges[fb_edges >= start]
    if fb_edges.size == 0:
        raise MeasurementError(f"no fb edge after {start:g} s")
    middle = latest(both_edges(t, prescaled, level), fb_edges)
    first = latest(both_edges(t, clock, clock_level), middle)
    if numpy.any(middle - first >= period / 2):
        raise MeasurementError("prescaler delay is not under half a clock period")
    if numpy.any(fb_edges - middle >= 2 * period):
        raise MeasurementError("counter delay is longer than two clock periods")
    return float(numpy.mean(fb_edges - first))


def passives(t, data):
    """The kit's resistor and capacitor at the corner from psr's calibration lines, which size
    psr's ring stand-in."""
    resistances = [1 / abs(data[f"i(vcal{k})"][-1]) for k in (0, 1)]
    charge = abs(wave.mean(t, data["i(vcalc)"], *psr.CAL_RAMP)) * (psr.CAL_RAMP[1] - psr.CAL_RAMP[0])
    return {"resistor": list(zip(psr.CAL_LENGTHS, resistances)), "capacitor": (psr.CAL_SIDE, charge)}


def swapped_sensitivity(high, low, least=3):
    """Mean delay and its change per volt of supply, from each phase's buffer on vdd + DELTA
    (high) and on vdd - DELTA (low), taken from two runs with the supplies swapped.

    high and low map each phase to the delays of its edges over the same window. A buffer's
    self-bias settles for tens of nanoseconds after the start, and each phase in its own
    way; that drift is the same in both runs, so it leaves the difference of the two means.
    """
    if not high or set(high) != set(low):
        raise MeasurementError("both runs must time the same phases")
    for delays in (*high.values(), *low.values()):
        delays = numpy.asarray(delays, dtype=float)
        if delays.ndim != 1 or delays.size < least or not numpy.all(numpy.isfinite(delays)):
            raise MeasurementError(f"each phase needs {least} or more timed edges in each run")
    means_high = [float(numpy.mean(high[k])) for k in sorted(high)]
    means_low = [float(numpy.mean(low[k])) for k in sorted(low)]
    delay = float(numpy.mean(means_high + means_low))
    return delay, sensitivity(float(numpy.mean(means_low)), float(numpy.mean(means_high)))


def buffers(env, lock):
    """Buffer delay and its supply sensitivity with the ring at the lock point, the ring
    frequency, and the kit's passives. Two runs swap the buffers' supplies, so that every
    phase is timed on vdd - DELTA and on vdd + DELTA."""
    decks = {swapped: buffers_deck(env, lock["band"], lock["vctrl"], lock["vs"], swapped)
             for swapped in (False, True)}
    with ThreadPoolExecutor(2) as pool:
        runs = {swapped: pool.submit(spice.run, env, "buffers_swapped" if swapped else "buffers", body, vectors)
                for swapped, (body, _, vectors) in decks.items()}
        runs = {swapped: run.result() for swapped, run in runs.items()}
    delays = {"high": {}, "low": {}}
    rings = []
    target = TOP * FREF
    for swapped, data in runs.items():
        groups = decks[swapped][1]
        t = data["time"]
        stop = wave.written_end(t, BUFFER_STOP)
        vs = wave.mean(t, data["v(vs)"], BUFFER_START, stop)
        ring = wave.frequency(t, data["v(p0)"], vs / 2, start=BUFFER_START)
        if abs(ring / target - 1) > RING_CHECK:
            raise MeasurementError(f"ring runs at {ring / 1e6:.4g} MHz at the lock point, not {target / 1e6:g}")
        rings.append(ring)
        for k in range(8):
            name = buffer_supply(k, swapped)
            _, timed = stage_delays(t, data[f"v(p{k})"], data[f"v(out{k})"], vs / 2, groups[name] / 2,
                                    BUFFER_START, 1 / ring)
            delays[name][k] = timed
    delay, sens = swapped_sensitivity(delays["high"], delays["low"])
    return {"ring": float(numpy.mean(rings)), "buf_delay": delay, "buf_sens": sens,
            "passives": passives(runs[False]["time"], runs[False])}


def divider(env):
    """Divider delay from its clock to fb at 640 MHz, at vdd -/+ DELTA."""
    period = 1 / (TOP * FREF)
    body, groups, vectors = divider_deck(env, period)
    data = spice.run(env, "divider", body, vectors)
    t = data["time"]
    wave.written_end(t, DIVIDER_STOP)
    delays = {name: chain_delay(t, data[f"v(out_{name})"], data[f"v(prescaled_{name})"], data[f"v(fb_{name})"],
                                supply / 2, env.vdd / 2, DIVIDER_START, period)
              for name, supply in groups.items()}
    return {"div_delay": (delays["high"] + delays["low"]) / 2,
            "div_sens": sensitivity(delays["low"], delays["high"])}


# REGULATOR

def supply_current(load):
    """Lines that draw the ring and buffers' current against vdd from vs in an .ac: vdd's AC
    part into a transconductance for the prompt part and through the slow pole for the
    other. The 1 F block keeps it out of the operating point."""
    tau = 1 / (2 * math.pi * load["load_pole"])
    return "\n".join(["cblock vdd ripple 1", "rblock ripple 0 1",
                      "rpole ripple pole 1k", f"cpole pole 0 {tau / 1e3:.6e}",
                      f"gprompt vs 0 ripple 0 {load['gvdd']:.6e}",
                      f"glate vs 0 pole 0 {load['gvdd_slow']:.6e}"])


def regulator(env, lock, calibration, load):
    """vs over vdd (complex) and the vctrl-to-vs pole, with psr's ring stand-in at the lock
    point. The stand-in's current follows vs alone, so the ring and buffers' current against
    vdd at a held vs (load) is added to it for the rejection."""
    point = dict(lock, frequency=TOP * FREF)
    if not point["conductance"] > 0:
        raise MeasurementError(f"ring conductance {point['conductance']:.3g} S is not positive")
    size = psr.size_load(point, calibration)
    common = [psr.levels(env, lock["band"]), psr.load(size)]
    body = "\n".join([psr.regulator(env, lock["vctrl"], supply=f"dc {env.vdd} ac 1"), *common,
                      supply_current(load),
                      f".ac dec {RIPPLE_PER_DECADE} {RIPPLE_START} {RIPPLE_STOP}"])
    data = spice.run(env, "rejection", body, ["vr(vs)", "vi(vs)"])
    frequency = data["frequency"]
    if frequency[0] > RIPPLE_START * 1.0001 or frequency[-1] < RIPPLE_STOP * 0.9999:
        raise MeasurementError("rejection sweep does not cover the ripple band")
    rejection = data["vr(vs)"] + 1j * data["vi(vs)"]

    body = "\n".join([psr.regulator(env, lock["vctrl"], vctrl_ac=1), *common,
                      f".ac dec 40 {RIPPLE_START} {POLE_STOP}"])
    data = spice.run(env, "regulator_pole", body, ["vdb(vs)", "vdb(xreg.vg)"])
    return {"frequency": frequency, "rejection": rejection,
            "reg_pole": psr.pole(data["frequency"], data["vdb(vs)"]),
            "output_pole": psr.pole(data["frequency"], data["vdb(vs)"] - data["vdb(xreg.vg)"])}


# RING AGAINST VDD AND VDD INTO VCTRL

def ring_load_deck(env, lock, step):
    """Ring and phase buffers in the lock point's band at its vs, held by a source, with vdd
    stepping by LOAD_STEP at LOAD_AT or not at all."""
    vdd = env.vdd
    supply = (f"pwl(0 {vdd} {LOAD_AT:.6e} {vdd} {LOAD_AT + 1e-9:.6e} {vdd + LOAD_STEP})"
              if step else f"dc {vdd}")
    vs = lock["vs"]
    phases = buffer_start(vs, env.vdd)
    stop = LOAD_AT + LOAD_SPAN
    lines = [f"vvdd vdd 0 {supply}", f"vvs vs 0 {vs:.6f}", psr.levels(env, lock["band"]),
             f"vkick kick_src 0 pwl(0 {vdd} {KICK_END} {vdd} {KICK_END + 100e-12} 0)",
             "rkick kick_src kick 1k",
             "xring vs 0 band0 band1 band2 kick p0 p1 p2 p3 p4 p5 p6 p7 ring_core",
             spice.buffered_phases(),
             ".options method=trap noopiter klu rshunt=1e10",
             f".ic {phases}",
             f".tran 5p {stop:.6e} 0 {LOAD_MAX_STEP}"]
    return "\n".join(lines), stop


def load_shift(elapsed, ratio, tau):
    """Edge time shift (s) per unit of period ratio at elapsed times after a step, for a
    period change ratio (1 - exp(-elapsed / tau)); tau = 0 is a prompt change."""
    if tau == 0:
        return ratio * elapsed
    return ratio * (elapsed - tau * (1 - numpy.exp(-elapsed / tau)))


def rise(elapsed, ratio, tau):
    """A one-pole step response of final value ratio at elapsed times after the step;
    tau = 0 is a prompt step."""
    if tau == 0:
        return ratio * numpy.ones_like(elapsed)
    return ratio * (1 - numpy.exp(-elapsed / tau))


def fit_parts(elapsed, values, response, slow=LOAD_SLOW):
    """Prompt and slow parts of a step response, from values at elapsed times after the
    step, by least squares on response(elapsed, 1, 0) and response(elapsed, 1, slow)."""
    elapsed = numpy.asarray(elapsed, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if elapsed.shape != values.shape or elapsed.ndim != 1 or elapsed.size < 4:
        raise MeasurementError("the fit needs four or more matched values")
    if not (numpy.all(numpy.isfinite(elapsed)) and numpy.all(numpy.isfinite(values))):
        raise MeasurementError("the fit's input holds a value that is not a number")
    if numpy.any(elapsed < 0) or numpy.any(numpy.diff(elapsed) <= 0):
        raise MeasurementError("times must rise from the step on")
    if elapsed[-1] < 2 * slow:
        raise MeasurementError(f"the fit needs {2 * slow:.3g} s after the step")
    basis = numpy.column_stack([response(elapsed, 1.0, 0), response(elapsed, 1.0, slow)])
    (prompt, late), *_ = numpy.linalg.lstsq(basis, values, rcond=None)
    return float(prompt), float(late)


def cycle_means(t, value, edges):
    """Mean of value over each interval between successive edges."""
    t = numpy.asarray(t, dtype=float)
    value = numpy.asarray(value, dtype=float)
    total = numpy.concatenate([[0.0], numpy.cumsum((value[1:] + value[:-1]) / 2 * numpy.diff(t))])
    at = numpy.interp(edges, t, total)
    return numpy.diff(at) / numpy.diff(edges)


def ring_load(env, lock):
    """Ring frequency (Hz/V, positive where the ring speeds up) and the ring and buffers' vs
    current (A/V, positive where it rises) per volt of vdd at a held vs, each as a prompt
    part and a part through the quiet rail's pole (Hz)."""
    decks = {step: ring_load_deck(env, lock, step) for step in (True, False)}
    with ThreadPoolExecutor(2) as pool:
        runs = {step: pool.submit(spice.run, env, "ring_load_step" if step else "ring_load",
                                  decks[step][0], ["v(p0)", "i(vvs)"]) for step in decks}
        runs = {step: run.result() for step, run in runs.items()}
    edges = {}
    for step, data in runs.items():
        t = data["time"]
        stop = wave.written_end(t, decks[step][1])
        edges[step] = wave.crossings(t, data["v(p0)"], lock["vs"] / 2, "rise")
        edges[step] = edges[step][edges[step] <= stop]
    before = edges[False][(edges[False] > LOAD_AT - 20e-9) & (edges[False] < LOAD_AT)]
    if before.size < 3:
        raise MeasurementError("the ring did not run before the step")
    period = float(numpy.mean(numpy.diff(before)))
    count = min(edges[True].size, edges[False].size)
    stepped, still = edges[True][:count], edges[False][:count]
    if numpy.any(numpy.abs(stepped - still) > period / 4):
        raise MeasurementError("the two runs' edges are more than a quarter period apart")
    after = still > LOAD_AT
    prompt, late = fit_parts(still[after] - LOAD_AT, stepped[after] - still[after], load_shift)

    # The source's current flows into vs, so the ring draws its negative.
    windows = still[still > LOAD_AT + 2e-9]
    drawn = [-cycle_means(data["time"], data["i(vvs)"], windows) for data in (runs[True], runs[False])]
    middles = (windows[1:] + windows[:-1]) / 2 - LOAD_AT
    current, current_late = fit_parts(middles, drawn[0] - drawn[1], rise)
    # A longer period is a slower ring.
    scale = -1 / period / LOAD_STEP
    return {"kvdd": prompt * scale, "kvdd_slow": late * scale,
            "gvdd": current / LOAD_STEP, "gvdd_slow": current_late / LOAD_STEP,
            "load_pole": 1 / (2 * math.pi * LOAD_SLOW), "load_frequency": 1 / period}


def coupling(env, lock, calibration):
    """vctrl over vdd (complex) with the pump off and the filter on vctrl, over the ripple
    sweep, with the regulator on psr's ring stand-in at the lock point."""
    vdd = env.vdd
    point = dict(lock, frequency=TOP * FREF)
    size = psr.size_load(point, calibration)
    # The detector's outputs and the logic's levels follow vdd.
    logic = {"upb": vdd, "dnb": vdd, "icp0": vdd if RESET_CODE & 1 else 0,
             "icp1": vdd if RESET_CODE & 2 else 0, "up": 0, "dn": 0, "hold": 0}
    lines = [f"vvdd vdd 0 dc {vdd} ac 1",
             "xbias vdd 0 pd ib_cp ib_reg vmid bias",
             "xreg vdd 0 pd ib_reg vctrl band0 band1 band2 vs regulator",
             "xcp vdd 0 up upb dn dnb ib_cp icp0 icp1 hold vmid vctrl c1 cp",
             "xlpf vctrl c1 0 lpf",
             f"vset set 0 {lock['vctrl']:.6f}",
             f"lset set vctrl {COUPLING_L:g}",
             psr.levels(env, lock["band"]), psr.load(size)]
    lines += [f"v{node} {node} 0 dc {level} ac {1 if level else 0}" for node, level in logic.items()]
    lines.append(f".ac dec {RIPPLE_PER_DECADE} {RIPPLE_START} {RIPPLE_STOP}")
    data = spice.run(env, "coupling", "\n".join(lines), ["vr(vctrl)", "vi(vctrl)"])
    frequency = data["frequency"]
    if frequency[0] > RIPPLE_START * 1.0001 or frequency[-1] < RIPPLE_STOP * 0.9999:
        raise MeasurementError("coupling sweep does not cover the ripple band")
    return frequency, data["vr(vctrl)"] + 1j * data["vi(vctrl)"]


# PARAMETERS

def blocks(env):
    """Pump, filter, hold, detector and divider at env's corner; none of them needs the ring."""
    control, sweep_vctrl, sweep_up, sweep_dn = pump_table(env)
    lpf = filter_cell(env, control.vmid)
    held = hold_run(env, lpf)
    vmid = round(held["target"], 4)
    currents = held_currents(env, vmid)
    for side, sweep in ((0, sweep_up), (1, sweep_dn)):
        if abs(currents[f"code{RESET_CODE}"][side] / numpy.interp(vmid, sweep_vctrl, sweep) - 1) > 0.01:
            raise MeasurementError("held pump and pump sweep disagree at vmid")
    # The detector, the near-lock runs and the divider need only vmid, so they run at once.
    with ThreadPoolExecutor(3) as pool:
        timing = pool.submit(detector, env, vmid)
        near = pool.submit(near_lock, env, vmid)
        divided = pool.submit(divider, env)
        timing, near, divided = timing.result(), near.result(), divided.result()
    return {"control": control, "sweep": (sweep_vctrl, sweep_up, sweep_dn), "lpf": lpf, "hold": held,
            "vmid": vmid, "currents": currents, "timing": timing, "near_lock": near, "divider": divided}


def supply_paths(env, lock):
    """Buffers, regulator, the ring against vdd and vdd into vctrl at the lock point of N = 16."""
    with ThreadPoolExecutor(2) as pool:
        loaded = pool.submit(ring_load, env, lock)
        phases = buffers(env, lock)
        frequency, vctrl = coupling(env, lock, phases["passives"])
        loaded = loaded.result()
        supply = regulator(env, lock, phases["passives"], loaded)
    if frequency.shape != supply["frequency"].shape or not numpy.allclose(frequency, supply["frequency"]):
        raise MeasurementError("the coupling and rejection sweeps have different frequencies")
    return {"lock": lock, "buffers": phases, "regulator": supply, "load": loaded,
            "coupling": vctrl}


def icp_at(block, vctrl):
    """Pump current at the reset code, the mean of up and dn, at vctrl."""
    sweep_vctrl, sweep_up, sweep_dn = block["sweep"]
    return float((numpy.interp(vctrl, sweep_vctrl, sweep_up) + numpy.interp(vctrl, sweep_vctrl, sweep_dn)) / 2)


def assemble(env, block, rings, locks, paths):
    """The model's parameter dict. locks holds the lock point of each N in the band in use."""
    sweep_vctrl, sweep_up, sweep_dn = block["sweep"]
    currents, timing, held = block["currents"], block["timing"], block["hold"]
    phases, supply = paths["buffers"], paths["regulator"]
    if paths["lock"] is not locks[TOP]:
        raise MeasurementError("the supply paths were run away from the lock point in use")

    def both(key, lead):
        return [timing[name, lead][key] for name in ("low", "high")]

    up_sens = relative_slope(currents["low"][0], currents["high"][0], DELTA)
    dn_sens = relative_slope(currents["low"][1], currents["high"][1], DELTA)
    grid, frequencies = rings.table()
    divides = [n for n in DIVIDES if n in locks]
    # The turn-on delays, timed at a 1.5 ns lead, put the model's static offset 40 to 50 ps
    # from the transistors' near lock, where the switches' turn-off and injection decide it;
    # the fb delay is set so that the model's offset is the one measured near lock.
    reference_delay = float(numpy.mean(both("delay", "ref")))
    reset = float(numpy.mean(both("overlap", "ref") + both("overlap", "fb")))
    near = block["near_lock"]
    fb_delay = calibrated_fb_delay(reference_delay, reset,
                                   float(numpy.interp(near["vctrl"], sweep_vctrl, sweep_up)),
                                   float(numpy.interp(near["vctrl"], sweep_vctrl, sweep_dn)),
                                   near["offset"])
    ordered = [locks[n] for n in divides]
    return {
        "corner": env.corner, "vdd": env.vdd, "fref": FREF, "vmid": block["vmid"],
        "pump_count": len(sweep_vctrl), "pump_v": sweep_vctrl.tolist(),
        "pump_up": sweep_up.tolist(), "pump_dn": sweep_dn.tolist(),
        "icp_ratio": trim_ratios(currents),
        "pump_sens": (up_sens + dn_sens) / 2, "pump_up_sens": up_sens, "pump_dn_sens": dn_sens,
        "pfd_delay": reference_delay,
        "pfd_sens": sensitivity(*both("delay", "ref")),
        "pfd_fb_delay": fb_delay,
        "pfd_fb_turn_on": float(numpy.mean(both("delay", "fb"))),
        "pfd_fb_sens": sensitivity(*both("delay", "fb")),
        "pfd_reset": reset,
        "pfd_offset": near["offset"], "pfd_gain": near["gain"],
        "lpf_r": block["lpf"][0], "lpf_c1": block["lpf"][1], "lpf_c2": block["lpf"][2],
        "hold_start": held["hold_start"], "hold_slew": held["hold_slew"],
        "hold_r_c1": held["hold_r_c1"], "hold_r_vctrl": held["hold_r_vctrl"],
        "hold_error": held["error_mv"] * 1e-3, "hold_fit_error": held["fit_error_mv"] * 1e-3,
        "reg_pole": supply["reg_pole"], "output_pole": supply["output_pole"],
        "ring_count": len(grid), "ring_v": grid, "ring_f": frequencies,
        "ring_runs": len(rings.points), "ring_at_vmid": rings.at_vmid,
        "kvs": locks[TOP]["kvs"],
        "kvdd": paths["load"]["kvdd"], "kvdd_slow": paths["load"]["kvdd_slow"],
        "kvdd_pole": paths["load"]["load_pole"],
        "gvdd": paths["load"]["gvdd"], "gvdd_slow": paths["load"]["gvdd_slow"],
        "ctrl_mag": numpy.abs(paths["coupling"]).tolist(),
        "ctrl_phase": numpy.angle(paths["coupling"]).tolist(),
        "psr_count": len(supply["frequency"]), "psr_f": supply["frequency"].tolist(),
        "psr_mag": numpy.abs(supply["rejection"]).tolist(),
        "psr_phase": numpy.angle(supply["rejection"]).tolist(),
        "div_delay": block["divider"]["div_delay"], "div_sens": block["divider"]["div_sens"],
        "buf_delay": phases["buf_delay"], "buf_sens": phases["buf_sens"],
        "ring_check": phases["ring"],
        "control_low": block["control"].low, "control_high": block["control"].high,
        "lock_count": len(divides), "lock_n": divides,
        "lock_band": [lock["band"] for lock in ordered],
        "lock_vctrl": [lock["vctrl"] for lock in ordered],
        "lock_kvco": [lock["kvco"] for lock in ordered],
        "lock_icp": [icp_at(block, lock["vctrl"]) for lock in ordered],
    }
