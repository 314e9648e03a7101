#!/usr/bin/env python3
import re
from concurrent.futures import ThreadPoolExecutor

import numpy

from benchlib import characterise, spice, wave
from benchlib.wave import MeasurementError

FREF = 40e6
EDGE = 100e-12

# STANDBY RUN
# The operating point is solved with pd = 1, so it is the state after a long standby, with
# every floating node of the prescaler at its leakage balance. The reference then runs for
# LEAD cycles before the window. It keeps running in standby because it is also the
# logic's clock, which the register bus and the reset synchroniser need to leave OFF.
LEAD = 10
WINDOW = 40             # reference cycles, judged in two halves
SHARE = 0.01            # largest change between the halves, of the IP's current
MAX_STEP = 5e-9

# At the default gmin of 1e-12 S the operating point at ff and -40 C left q1b, q2 and q3b
# of the prescaler near 1.1 V, and the divider drew 36 uA. The kit's leakage there is below
# gmin, so gmin is lowered, and a second operating point at a tenth of it must give every
# group's current again. At 1e-17 S the floating band enables of the ring made the matrix
# singular at ff.
GMIN = 1e-15
GMIN_CHECK = 1e-16
CHECK_STOP = 100e-12    # before the first reference edge
# Gear, because trap rang on the detector's edges at tighter tolerances, and trtol = 1,
# because at 7 gear read the detector's current 7 % low. reltol = 1e-4 left ngspice with a
# pseudo-transient operating point at ff.
STANDBY_OPTIONS = f"method=gear maxord=2 trtol=1 gmin={GMIN} klu"
CHECK_OPTIONS = f"method=gear maxord=2 gmin={GMIN_CHECK} klu"

# RESET RUN
# The ring runs in band 0 with vctrl held at vmid, as in the search, until the logic's reset
# raises pd and kick together.
KICK_END = 10e-12
RESET = 90e-9          # band 0 at vmid runs near 200 MHz at ss, so 60 ns before reset counts ten cycles
AFTER_RESET = 100       # reference cycles from reset to the end of the run
RESET_OPTIONS = f"method=trap gmin={GMIN} klu"
LEAST_RING_CYCLES = 10  # on the ring's own nodes before reset
LEAST_DIVIDER_EDGES = 2
PARKED = 0.05           # of vdd, the highest vs and buffer output at the end of the run

# Logic levels after reset (register table and sequencer): the OFF state with the DIV and
# ICP registers at their reset codes. pd and kick are set by each run.
LEVELS = {"hold": 1, "band0": 0, "band1": 0, "band2": 0, "icp0": 1, "icp1": 0,
          "m4": 1, "a0": 0, "a1": 0}

# SUPPLY GROUPS
# The filter and the ring have no vdd pin. The ring and the buffers' input stages run from
# vs, so their current is in the regulator's.
GROUPS = [("bias", r"xbias"), ("pfd", r"xpfd"), ("pump", r"xcp"),
          ("regulator", r"xregulator"), ("buffers", r"xbuffer\d"),
          ("divider", r"xprescaler|xdummy\d|xswallow"), ("span_monitor", r"xspan"),
          ("samplers", r"xsampler\d")]
CUSTOMER = ("samplers",)  # the receiver's clock inputs and their input dividers


# CORE WITH ONE SUPPLY A GROUP

def split_core(text, groups=GROUPS):
    """bervane_core as bervane_core_split, whose vdd is one port vdd_GROUP for each group of
    instances (a name pattern), in the order of groups and ahead of the other ports.

    Every element on vdd must fall in a group, and every group must hold one."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    starts = [k for k, line in enumerate(lines) if re.match(r"\.subckt\s+bervane_core\s", line, re.I)]
    ends = [k for k, line in enumerate(lines) if re.match(r"\.ends\b", line, re.I)]
    if len(starts) != 1:
        raise MeasurementError("no single bervane_core subcircuit in the core netlist")
    after = [k for k in ends if k > starts[0]]
    if not after:
        raise MeasurementError("bervane_core has no .ends")
    header = lines[starts[0]].split("$")[0].split()
    if "vdd" not in header[2:]:
        raise MeasurementError("bervane_core has no vdd port")

    used, body = set(), []
    for line in lines[starts[0] + 1:after[0]]:
        tokens = line.split("$")[0].split()
        if not tokens or tokens[0].startswith("*"):
            continue
        name = tokens[0].lower()
        if name.startswith("."):
            raise MeasurementError(f"unexpected control line in bervane_core: {line.strip()}")
        if "vdd" in tokens[1:]:
            group = next((group for group, pattern in groups if re.fullmatch(pattern, name)), None)
            if group is None:
                raise MeasurementError(f"{tokens[0]} is on vdd but lies in no supply group")
            used.add(group)
            tokens = [tokens[0]] + [f"vdd_{group}" if token == "vdd" else token for token in tokens[1:]]
        body.append(" ".join(tokens))
    empty = [group for group, _ in groups if group not in used]
    if empty:
        raise MeasurementError("supply groups with no instance on vdd: " + ", ".join(empty))

    ports = [f"vdd_{group}" for group, _ in groups] + [port for port in header[2:] if port != "vdd"]
    return "\n".join([".subckt bervane_core_split " + " ".join(ports), *body,
                      ".ends bervane_core_split"]), ports


# MEASUREMENT

def settled_mean(t, current, start, stop, share, scale=None):
    """Mean of current over [start, stop]. Fails unless the means of the two halves differ
    by less than share of scale, or of the mean itself when scale is None."""
    t = numpy.asarray(t, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if (t.ndim != 1 or t.shape != current.shape or t.size < 3
            or not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(current)))):
        raise MeasurementError("time and current must be equal 1-D arrays of numbers")
    if not (share > 0 and numpy.isfinite(share)):
        raise MeasurementError(f"share {share!r} is not a positive number")
    if numpy.any(numpy.diff(t) < 0):
        raise MeasurementError("time must not fall")
    middle = (start + stop) / 2
    first = wave.mean(t, current, start, middle)
    second = wave.mean(t, current, middle, stop)
    whole = (first + second) / 2
    limit = share * abs(whole if scale is None else scale)
    if not abs(second - first) < limit:
        raise MeasurementError(f"not settled: the halves read {first:.6g} and {second:.6g}, "
                               f"more than {limit:.3g} apart")
    return whole


def standby_currents(t, currents, start, stop, share=SHARE, customer=CUSTOMER, groups=GROUPS):
    """Settled mean current of every group and of the IP (every group but customer's), each
    judged against share of the IP's current."""
    missing = [group for group, _ in groups if group not in currents]
    if missing:
        raise MeasurementError("no current for " + ", ".join(missing))
    ip = sum(numpy.asarray(currents[group], dtype=float) for group, _ in groups
             if group not in customer)
    total = settled_mean(t, ip, start, stop, share)
    means = {"ip": total}
    for group, _ in groups:
        means[group] = settled_mean(t, currents[group], start, stop, share, scale=total)
    return means


def same_start(first, second, limit):
    """Fails unless every group draws the same current, within limit, at the start of two
    runs; returns the largest difference."""
    missing = sorted(set(first) ^ set(second))
    if missing or not first:
        raise MeasurementError("groups in one run only: " + ", ".join(missing))
    differences = {}
    for group in first:
        a, b = float(first[group]), float(second[group])
        if not (numpy.isfinite(a) and numpy.isfinite(b)):
            raise MeasurementError(f"{group}: start current is not a number")
        differences[group] = abs(a - b)
    worst = max(differences, key=differences.get)
    if not differences[worst] < limit:
        raise MeasurementError(f"{worst} draws {first[worst]:.4g} A and {second[worst]:.4g} A "
                               f"at the two operating points, more than {limit:.3g} A apart")
    return differences[worst]


def direct_operating_point(log):
    """Fails where ngspice found the operating point only by a pseudo-transient, which
    leaves floating nodes where the ramp put them, not at their leakage balance."""
    if re.search(r"transient op started|source stepping failed", log, re.I):
        raise MeasurementError("no DC operating point: ngspice fell back to a pseudo-transient")


def count_rises(t, v, level, start, stop):
    t = numpy.asarray(t, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"span {start:g} to {stop:g} s lies outside the run")
    edges = wave.crossings(t, v, level, "rise")
    return int(numpy.count_nonzero((edges >= start) & (edges <= stop)))


# DECK

def reference(vdd, stop):
    """The reference through 200 ohm with 100 ps edges, rising half a period after t = 0.

    Written as a PWL, because a PULSE source lost the breakpoint of some edges on the long
    steps between them, and each such cycle read 11 % less charge in the detector."""
    period = 1 / FREF
    points = ["0 0"]
    for k in range(int(stop * FREF) + 1):
        rise = (k + 0.5) * period
        points += [f"{rise:.9e} 0", f"{rise + EDGE:.9e} {vdd}", f"{rise + period / 2:.9e} {vdd}",
                   f"{rise + period / 2 + EDGE:.9e} 0"]
    return "\n".join(["vref ref_src 0 pwl(" + " ".join(points) + ")", "rref ref_src ref 200"])


def levels(vdd, running):
    """Logic levels through 1 kohm. pd and kick are high throughout, or low while the ring
    runs and high from RESET."""
    lines = []
    for name, level in LEVELS.items():
        lines += [f"v{name} {name}_src 0 {level * vdd}", f"r{name} {name}_src {name} 1k"]
    if running:
        lines += [f"vpd pd_src 0 pwl(0 0 {RESET} 0 {RESET + EDGE} {vdd})",
                  f"vkick kick_src 0 pwl(0 {vdd} {KICK_END} {vdd} {KICK_END + EDGE} 0 "
                  f"{RESET} 0 {RESET + EDGE} {vdd})"]
    else:
        lines += [f"vpd pd_src 0 {vdd}", f"vkick kick_src 0 {vdd}"]
    lines += ["rpd pd_src pd 1k", "rkick kick_src kick 1k"]
    return "\n".join(lines)


def deck(vdd, core_text, stop, running, options, saves):
    core, ports = split_core(core_text)
    nodes = ["0" if port == "vss" else port for port in ports]
    return "\n".join([
        core,
        "",
        "* SUPPLIES",
        *[f"vdd_{group} vdd_{group} 0 {vdd}" for group, _ in GROUPS],
        "",
        "* LOGIC AND REFERENCE",
        levels(vdd, running),
        reference(vdd, stop),
        "",
        "* CORE",
        "xcore " + " ".join(nodes) + " bervane_core_split",
        ".ic " + characterise.IDLE_LATCHES.format(pfd="xcore.xpfd", vdd=vdd),
        f".options {options}",
        f".tran 10p {stop} 0 {MAX_STEP}",
        ".save " + " ".join(saves),
    ])


SUPPLY_VECTORS = [f"i(vdd_{group})" for group, _ in GROUPS]


def supply_currents(data):
    """Current into the core from each group's source; ngspice gives a source's current
    from its positive node through the source."""
    return {group: -data[f"i(vdd_{group})"] for group, _ in GROUPS}


# RUNS

def run_standby(env, core_text):
    period = 1 / FREF
    start, stop = LEAD * period, (LEAD + WINDOW) * period
    data = spice.run(env, "standby", deck(env.vdd, core_text, stop, False, STANDBY_OPTIONS,
                                          SUPPLY_VECTORS), SUPPLY_VECTORS)
    wave.written_end(data["time"], stop)
    direct_operating_point((env.folder / "standby" / "deck.log").read_text(errors="replace"))
    currents = supply_currents(data)
    means = standby_currents(data["time"], currents, start, stop)

    check = spice.run(env, "gmin_check", deck(env.vdd, core_text, CHECK_STOP, False, CHECK_OPTIONS,
                                              SUPPLY_VECTORS), SUPPLY_VECTORS)
    wave.written_end(check["time"], CHECK_STOP)
    direct_operating_point((env.folder / "gmin_check" / "deck.log").read_text(errors="replace"))
    start_currents = {group: values[0] for group, values in currents.items()}
    check_currents = {group: values[0] for group, values in supply_currents(check).items()}
    means["gmin"] = same_start(start_currents, check_currents, SHARE * means["ip"])
    means["held"] = sum(start_currents[group] for group, _ in GROUPS if group not in CUSTOMER)
    return means


def run_reset(env, core_text):
    period = 1 / FREF
    stop = RESET + AFTER_RESET * period
    outputs = [f"v(out{k})" for k in range(8)]
    probes = ["v(xcore.p0)", "v(xcore.p4)", "v(xcore.prescaled)", "v(vs)"]
    vectors = SUPPLY_VECTORS + probes + outputs
    data = spice.run(env, "reset", deck(env.vdd, core_text, stop, True, RESET_OPTIONS, vectors),
                     vectors)
    t = data["time"]
    stop = wave.written_end(t, stop)

    running = (RESET / 3, RESET)
    cycles = count_rises(t, data["v(xcore.p0)"] - data["v(xcore.p4)"], 0.0, *running)
    if cycles < LEAST_RING_CYCLES:
        raise MeasurementError(f"the ring made {cycles} cycles before reset")
    edges = count_rises(t, data["v(xcore.prescaled)"], env.vdd / 2, *running)
    if edges < LEAST_DIVIDER_EDGES:
        raise MeasurementError(f"the prescaler made {edges} edges before reset")
    for name in ["v(vs)", *outputs]:
        if not numpy.max(numpy.abs(data[name][t >= stop - WINDOW / 2 * period])) < PARKED * env.vdd:
            raise MeasurementError(f"{name} is not parked low at the end of the reset run")

    currents = supply_currents(data)
    ip = sum(currents[group] for group, _ in GROUPS if group not in CUSTOMER)
    return wave.mean(t, ip, stop - WINDOW / 2 * period, stop), cycles, edges


def main():
    env = spice.Environment()
    core_text = (spice.ROOT / "circuits" / "bervane_core.spice").read_text()
    with ThreadPoolExecutor(2) as pool:  # one ngspice process for each run
        standby = pool.submit(run_standby, env, core_text)
        reset = pool.submit(run_reset, env, core_text)
        means = standby.result()
        after_reset, cycles, edges = reset.result()

    spice.figure("standby_ua", means["ip"] * 1e6)
    for group, _ in GROUPS:
        spice.figure(f"{group}_ua", means[group] * 1e6)
    spice.figure("ref_held_ua", means["held"] * 1e6)
    spice.figure("gmin_change_ua", means["gmin"] * 1e6)
    spice.figure("reset_ua", after_reset * 1e6)
    spice.figure("reset_ring_cycles", cycles)
    spice.figure("reset_divider_edges", edges)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    main()
