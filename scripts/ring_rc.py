#!/usr/bin/env python3
import argparse
import concurrent.futures
import multiprocessing
import os
import pathlib
import re
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))

import psr  # noqa: E402
import ring  # noqa: E402
import ring_core  # noqa: E402
import spacing  # noqa: E402
from benchlib import spice, wave  # noqa: E402
from benchlib.wave import MeasurementError  # noqa: E402

PORTS = ["vs", "vss", "band0", "band1", "band2", "kick"] + [f"p{k}" for k in range(8)]
RAILS = ("vs", "vss")
GROUND = "vss"          # Magic names the substrate after the net that taps it
LEAST_PIECES = 16       # rail nodes below which the rails count as unsplit
TOLERANCE = 10          # extresist tolerance
PLAN_DROP = 1e-3        # V, static drop from the pins to any stage
STAGES = [(name, source, drain) for name, source, drain, _ in ring_core.STAGES]   # left to right
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)")
PIECE = re.compile(r"^(.+)\.[nt]\d+$")

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
if {{[cellname list exists ring_core] eq 0}} {{ error {{no cell ring_core}} }}
load ring_core
select top cell
expand
port makeall
extract do local
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o ring_core_c.spice
ext2sim labels on
ext2sim
extresist tolerance {tolerance}
extresist all
ext2spice extresist on
ext2spice -o ring_core_r.spice
puts "SCRIPT FINISHED"
quit -noprompt
"""


# NETLIST

def number(text):
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise MeasurementError(f"unparsed value {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def net(node):
    """The net of a node. Magic names the pieces of a split net NET.nK and NET.tK, and
    ends an unlabelled net's name with # only where it is whole."""
    match = PIECE.match(node)
    return (match.group(1) if match else node).rstrip("#")


def read_netlist(text):
    """Ports, devices, resistors and capacitors of the one subcircuit in Magic's netlist.

    Devices are (line, [drain, gate, source, bulk]); resistors and capacitors are
    (a, b, value). Any other line fails.
    """
    ports, devices, resistors, capacitors, ended = None, [], [], [], False
    for number_, line in enumerate(text.splitlines(), 1):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise MeasurementError(f"line {number_}: a second subcircuit")
            ports = words[2:]
        elif head == ".ends":
            ended = True
        elif ports is None or ended:
            raise MeasurementError(f"line {number_}: outside the subcircuit")
        elif head[0] == "x" and len(words) >= 6 and words[5].startswith("sky130_fd_pr__"):
            devices.append((line.split("$")[0].rstrip(), words[1:5]))
        elif head[0] in "rc" and len(words) == 4:
            (resistors if head[0] == "r" else capacitors).append((words[1], words[2], number(words[3])))
        else:
            raise MeasurementError(f"line {number_}: unparsed {line.strip()!r}")
    if ports is None or not ended:
        raise MeasurementError("no whole subcircuit")
    return {"ports": ports, "devices": devices, "resistors": resistors, "capacitors": capacitors}


def rail_split(netlist, rails=RAILS, least=LEAST_PIECES):
    """Nodes and resistors of each rail, which must be split into at least least nodes
    joined by resistors, among them the pin's own node."""
    found = {}
    for rail in rails:
        resistors = [(a, b, ohms) for a, b, ohms in netlist["resistors"] if rail in (net(a), net(b))]
        if any(net(a) != net(b) for a, b, _ in resistors):
            raise MeasurementError(f"a resistor joins {rail} to another net")
        nodes = {node for a, b, _ in resistors for node in (a, b)}
        if len(nodes) < least or rail not in nodes:
            raise MeasurementError(f"{rail} is split into {len(nodes)} nodes, {least} or more "
                                   "with the pin among them needed: the rail has no resistance")
        found[rail] = {"nodes": len(nodes), "resistors": len(resistors)}
    return found


def matched_capacitors(resistive, plain, ground=GROUND):
    """The resistive netlist's capacitors with each net's total made that of the plain one.

    extresist spreads each net's whole capacitance to ground over its pieces and keeps
    the couplings between labelled nets as well, so those are counted twice. Each net's
    capacitors to ground are scaled so that its total equals its total in the
    capacitance-only netlist of the same extraction; couplings stay as they are.
    """
    totals = {}
    for a, b, farads in plain["capacitors"]:
        for node in (a, b):
            totals[net(node)] = totals.get(net(node), 0.0) + farads
    grounded, coupled = {}, {}
    for a, b, farads in resistive["capacitors"]:
        first, second = net(a), net(b)
        if first == second:
            raise MeasurementError(f"a capacitor joins two pieces of {first}")
        if ground in (first, second):
            other = second if first == ground else first
            grounded[other] = grounded.get(other, 0.0) + farads
        else:
            for name in (first, second):
                coupled[name] = coupled.get(name, 0.0) + farads
    scale = {}
    for name in set(grounded) | set(coupled):
        if name not in totals:
            raise MeasurementError(f"{name} has no capacitance in the capacitance-only netlist")
        left = totals[name] - coupled.get(name, 0.0)
        if left < 0 or (left > 0 and not grounded.get(name)):
            raise MeasurementError(f"{name}: its couplings do not fit its total capacitance")
        scale[name] = left / grounded[name] if grounded.get(name) else 0.0
    missing = set(totals) - set(scale) - {ground}
    if missing:
        raise MeasurementError("nets without capacitance in the resistive netlist: "
                               + ", ".join(sorted(missing)[:5]))
    matched = []
    for a, b, farads in resistive["capacitors"]:
        first, second = net(a), net(b)
        if ground in (first, second):
            farads *= scale[second if first == ground else first]
        matched.append((a, b, farads))
    return matched


def subcircuit(netlist, capacitors, ports=PORTS, name="ring_core"):
    """The resistive ring_core in the port order of the schematic.

    Magic writes the capacitors in another order on each run, which moved the resistive
    ring's error_ps by 0.04 ps, so resistors and capacitors are sorted.
    """
    if sorted(netlist["ports"]) != sorted(ports):
        raise MeasurementError(f"ports {' '.join(netlist['ports'])}, expected {' '.join(ports)}")
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [line for line, _ in netlist["devices"]]
    lines += [f"R{k} {a} {b} {ohms:.6g}" for k, (a, b, ohms) in enumerate(sorted(netlist["resistors"]))]
    lines += [f"C{k} {a} {b} {farads:.6g}"
              for k, (a, b, farads) in enumerate(sorted(capacitors)) if farads > 0]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def block(cells, name):
    """The one subcircuit name in cells: its pattern and its text."""
    pattern = re.compile(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = pattern.findall(cells)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} subcircuits {name} in the cells, expected one")
    return pattern, found[0]


def swapped(cells, ring_core, name="ring_core"):
    """cells with its one subcircuit name replaced by ring_core."""
    pattern, _ = block(cells, name)
    return pattern.sub(lambda _: ring_core, cells)


# STAGES

def stage_nodes(devices, stages=STAGES, rails=RAILS):
    """Rail nodes at each stage's own sources.

    A stage's legs have their gate on its input and a diffusion on its output; their other
    diffusions are its inner nodes. Every device with one diffusion on the output or an
    inner node and the other on a rail piece is the stage's (switches, latch and kick), and
    that piece is one of its source nodes.
    """
    found = {}
    for name, source, drain in stages:
        inner = {drain}
        for _, (first, gate, second, _) in devices:
            if net(gate) == source and drain in (net(first), net(second)):
                inner.add(net(second) if net(first) == drain else net(first))
        nodes = {rail: set() for rail in rails}
        for _, (first, _, second, _) in devices:
            for here, there in ((first, second), (second, first)):
                if net(here) in inner and net(there) in rails:
                    nodes[net(there)].add(there)
        for rail in rails:
            if not nodes[rail]:
                raise MeasurementError(f"stage {name} has no source on {rail}")
        found[name] = {rail: sorted(nodes[rail]) for rail in rails}
    return found


def stage_supplies(t, voltages, nodes, start, stop):
    """Mean of vs minus vss at each stage's own sources over [start, stop].

    voltages maps a node to its waveform; a stage's rail voltage is the mean over its nodes.
    """
    supplies = {}
    for stage, rails in nodes.items():
        levels = []
        for rail in RAILS:
            if not rails.get(rail):
                raise MeasurementError(f"stage {stage} has no node on {rail}")
            missing = [node for node in rails[rail] if node not in voltages]
            if missing:
                raise MeasurementError(f"no waveform of {missing[0]}")
            levels.append(numpy.mean([wave.mean(t, voltages[node], start, stop) for node in rails[rail]]))
        supplies[stage] = float(levels[0] - levels[1])
    return supplies


def spread(supplies):
    """Largest difference between two stages' supplies: (difference, higher, lower)."""
    if len(supplies) < 2:
        raise MeasurementError("fewer than two stages")
    values = numpy.array(list(supplies.values()), dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("a stage supply is not a number")
    names = list(supplies)
    high, low = names[int(numpy.argmax(values))], names[int(numpy.argmin(values))]
    return float(values.max() - values.min()), high, low


def pin_drop(pins, supplies):
    """Largest drop from the pins' vs minus vss to a stage's: (drop, stage)."""
    if not supplies:
        raise MeasurementError("no stages")
    stage = min(supplies, key=supplies.get)
    return float(pins - supplies[stage]), stage


def probes(nodes, instance="xring"):
    """Vectors of every stage source node of the ring instance."""
    unique = sorted({node for rails in nodes.values() for rail in RAILS for node in rails[rail]})
    return {node: f"v({instance}.{node})" for node in unique}


def shorted(netlist, capacitors, keep):
    """netlist and capacitors with the pieces of every net not in keep joined again."""
    def node(name):
        return name if net(name) in keep else net(name)

    devices = []
    for line, terminals in netlist["devices"]:
        words = line.split()
        renamed = [node(terminal) for terminal in terminals]
        devices.append((" ".join([words[0], *renamed, *words[5:]]), renamed))
    resistors = [(a, b, ohms) for a, b, ohms in netlist["resistors"] if net(a) in keep]
    joined = {}
    for a, b, farads in capacitors:
        pair = (node(a), node(b))
        joined[pair] = joined.get(pair, 0.0) + farads
    return ({**netlist, "devices": devices, "resistors": resistors},
            [(a, b, farads) for (a, b), farads in joined.items()])


def cycle_window(t, v, level, start, least=3):
    """First and last rising crossing of level after start, whole cycles apart."""
    edges = wave.crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < least + 1:
        raise MeasurementError(f"{max(edges.size - 1, 0)} whole cycles after {start:g} s, {least} needed")
    return float(edges[0]), float(edges[-1]), int(edges.size - 1)


# RUNS

def extract(gds, folder, tolerance=TOLERANCE):
    """Magic's capacitance-only and resistive netlists of the GDS, from one extraction."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=pathlib.Path(gds).resolve(), tolerance=tolerance))
    rc = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rc.is_file():
        raise SystemExit(f"no Magic start file {rc}")
    log = folder / "extract.log"
    with open(log, "w") as out:
        code = subprocess.call(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                               cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if code != 0 or not re.search(r"^SCRIPT FINISHED$", text, re.M):
        raise SystemExit(f"Magic stopped early (exit {code}); see {log}")
    paths = folder / "ring_core_c.spice", folder / "ring_core_r.spice"
    for path in paths:
        if not path.is_file():
            raise SystemExit(f"Magic wrote no {path}")
    return paths


def signoff_sim(config, bench, corner, folder):
    """One signoff sim run of a bench at a corner; returns its folder of header and cells."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    figures = re.search(rf"^{bench} {corner}: (.*)$", result.stdout, re.M)
    if result.returncode != 0 or not figures:
        raise SystemExit(f"signoff sim {bench} at {corner} failed (exit {result.returncode}); "
                         f"see {folder / 'signoff.log'}")
    run = folder / "spec" / bench / corner
    for name in ("header.spice", "cells.spice"):
        if not (run / name).is_file():
            raise SystemExit(f"signoff left no {run / name}")
    values = dict(item.split("=", 1) for item in figures.group(1).split(", "))
    return run, {name: float(value) for name, value in values.items()}


def header_vdd(text):
    """The supply that signoff's header sets for its corner."""
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} vdd parameters in the header, expected one")
    return number(found[0])


def environment(run, cells, folder, corner):
    vdd = header_vdd((run / "header.spice").read_text())
    return spice.Environment({"SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(cells),
                              "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd),
                              "SIGNOFF_CORNER": corner})


def timed(env, point, vectors=()):
    """spacing's timed run, which also saves vectors; its result and those waveforms.

    spacing saves its own list of vectors. This runs in a worker process of its own, so
    the rail nodes are added to that list here.
    """
    vectors, saved = list(vectors), spacing.VECTORS
    spacing.VECTORS = saved + vectors
    try:
        result = spacing.timed_run(env, point)
        data = spice.read_table(env.folder / "timed" / "data.txt", len(spacing.VECTORS))
    finally:
        spacing.VECTORS = saved
    t = data["time"]
    rises = wave.crossings(t, data["v(out0)"], env.vdd / 2, "rise")
    first = rises[rises >= spacing.SETTLE][0]
    window = (first, first + result["cycles"] * result["period"])
    return result, window, data["time"], {vector: data[vector] for vector in vectors}


def held_ring(env, nodes, fixtures):
    """The ring row's deck (band 7, vs held at 0.55 vdd + 0.2 V, buffers and loads) with
    the ring's vs current metered; frequency, current, and stage supplies over whole cycles.

    fixtures holds the buffers and loads, one file a cell.
    """
    vs = ring.VS_SHARE * env.vdd + ring.VS_OFFSET
    deck = ring.deck(env.vdd, vs, fixtures)
    instance = "Xring vs 0 "
    if deck.count(instance) != 1:
        raise MeasurementError("the ring row's deck has no single ring on vs")
    # The meter sits on vss: in series with vs it made each step of the resistive ring
    # about ten times as slow with KLU.
    deck = deck.replace(instance, "Vmeter ring_vss 0 0\nXring vs ring_vss ")
    named = probes(nodes, "xring") if nodes else {}
    vectors = ["v(p0)", "i(vmeter)"] + list(named.values())
    deck += ".save " + " ".join(vectors) + "\n"
    data = spice.run(env, "held", deck, vectors, core=False)
    t = data["time"]
    wave.written_end(t, ring.STOP)
    first, last, cycles = cycle_window(t, data["v(p0)"], vs / 2, ring.SETTLE)
    result = {"vs": vs, "frequency": cycles / (last - first),
              "current": wave.mean(t, data["i(vmeter)"], first, last)}
    if not result["current"] > 0:
        raise MeasurementError(f"the ring draws {result['current']:.3g} A from vs")
    if nodes:
        result["supplies"] = stage_supplies(t, {node: data[vector] for node, vector in named.items()},
                                            nodes, first, last)
    return result


# MAIN

def resistive(env, band, vctrl, vectors):
    """The resistive ring at the capacitance-only search's vctrl, then its own point at the
    target in the same band and the timed run there."""
    rings = psr.Ring(env)
    same = rings.point(band, vctrl)
    point = spacing.operating_point(rings, band, [same])
    return same, point, timed(env, point, vectors)


def report(name, run, nodes):
    result, window, t, waves = run
    spice.figure(f"error_ps_{name}", result["error"] * 1e12)
    spice.figure(f"ring_mhz_{name}", 1e-6 / result["period"])
    spice.figure(f"vs_v_{name}", result["vs"])
    spice.figure(f"worst_phase_{name}", result["worst_phase"])
    print(f"{name}: mean error of out0 to out7 (ps): "
          + " ".join(f"{error * 1e12:.2f}" for error in result["errors"].mean(axis=0)), flush=True)
    if not waves:
        return
    voltages = {node: waves[vector] for node, vector in probes(nodes).items()}
    supplies = stage_supplies(t, voltages, nodes, *window)
    difference, high, low = spread(supplies)
    drop, stage = pin_drop(result["vs"], supplies)
    spice.figure(f"stage_difference_mv_{name}", difference * 1e3)
    spice.figure(f"pin_drop_mv_{name}", drop * 1e3)
    describe(name, supplies, difference, high, low, stage)


def describe(name, supplies, difference, high, low, stage):
    print(f"{name}: vs minus vss at the stages (mV): "
          + ", ".join(f"{stage_} {value * 1e3:.2f}" for stage_, value in supplies.items())
          + f"; {high} and {low} differ most, {stage} sits lowest", flush=True)
    if difference > PLAN_DROP:
        print(f"{name}: the stages differ by {difference * 1e3:.2f} mV, over the plan's "
              f"{PLAN_DROP * 1e3:g} mV", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Resistive extraction of the ring core and the "
                                     "spacing bench's nominal run on it at tt")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/ring_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "build/ring_rc"))
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    before = spice.cpu_seconds()

    # EXTRACTION
    plain_path, resistive_path = extract(args.gds, out / "magic")
    plain = read_netlist(plain_path.read_text())
    full = read_netlist(resistive_path.read_text())
    rails = rail_split(full)
    capacitors = matched_capacitors(full, plain)
    nodes = stage_nodes(full["devices"])
    netlists = {"rc": subcircuit(full, capacitors),
                "rails": subcircuit(*shorted(full, capacitors, set(RAILS)))}
    for name, text in netlists.items():
        (out / f"ring_core_{name}.spice").write_text(f"* ring_core, Magic with extresist, {name}\n" + text)
    for rail in RAILS:
        spice.figure(f"{rail}_nodes", rails[rail]["nodes"])
        spice.figure(f"{rail}_resistors", rails[rail]["resistors"])
    spice.figure("resistors", len(full["resistors"]))

    # CORNER FILES: signoff's own nominal spacing run at tt and the ring row at ff
    tt, bench = signoff_sim("signoff/bervane.toml", "spacing", "tt", out / "signoff" / "tt")
    ff, row = signoff_sim("signoff/ring_core.toml", "ring", "ff", out / "signoff" / "ff")
    spice.figure("signoff_error_ps", bench["error_ps"])
    cells = {"c": tt / "cells.spice"}
    for name, text in netlists.items():
        cells[name] = out / "tt" / f"cells_{name}.spice"
        cells[name].parent.mkdir(parents=True, exist_ok=True)
        cells[name].write_text(swapped((tt / "cells.spice").read_text(), text))
    envs = {name: environment(tt, path, out / "tt" / name, "tt") for name, path in cells.items()}

    # SEARCH on the capacitance-only ring, as the spacing bench does it
    rings = psr.Ring(envs["c"])
    band, points = rings.searched_band(spacing.TARGET)
    point = spacing.operating_point(rings, band, points)
    spice.figure("band", band)
    spice.figure("vctrl_v", point["vctrl"])
    spice.figure("ring_current_ma", point["current"] * 1e3)

    # TIMED RUNS, two at a time: both extractions at that vctrl, and the resistive ring
    # also at its own point, since it runs too slow there for the bench's cycles
    vectors = list(probes(nodes).values())
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(2, mp_context=context) as pool:
        own = pool.submit(resistive, envs["rc"], band, point["vctrl"], vectors)
        runs = {"c": pool.submit(timed, envs["c"], point),
                "rails": pool.submit(timed, envs["rails"], point, vectors)}
        runs = {name: job.result() for name, job in runs.items()}
        same, point_rc, runs["rc"] = own.result()
    spice.figure("ring_mhz_rc_same_vctrl", same["frequency"] / 1e6)
    spice.figure("ring_current_ma_rc_same_vctrl", same["current"] * 1e3)
    spice.figure("vctrl_v_rc", point_rc["vctrl"])
    for name, run in runs.items():
        report(name, run, nodes)
    for name in netlists:
        spice.figure(f"error_change_ps_{name}", (runs[name][0]["error"] - runs["c"][0]["error"]) * 1e12)

    # HIGHEST CURRENT: the ring row's deck at ff on both netlists, with the buffers and
    # loads of the tt run rather than the tree's, which may have moved since
    fixtures = out / "ff" / "fixtures"
    fixtures.mkdir(parents=True, exist_ok=True)
    for cell in ring.FIXTURES:
        (fixtures / f"{cell}.spice").write_text(block((tt / "cells.spice").read_text(), cell)[1])
    ff_cells = out / "ff" / "cells_rc.spice"
    ff_cells.write_text(swapped((ff / "cells.spice").read_text(), netlists["rc"]))
    held_c = held_ring(environment(ff, ff / "cells.spice", out / "ff" / "c", "ff"), None, fixtures)
    held_rc = held_ring(environment(ff, ff_cells, out / "ff" / "rc", "ff"), nodes, fixtures)
    spice.figure("ff_top_mhz_signoff", row["top_mhz"])
    spice.figure("ff_top_mhz_c", held_c["frequency"] / 1e6)
    spice.figure("ff_top_mhz_rc", held_rc["frequency"] / 1e6)
    spice.figure("ff_current_ma_c", held_c["current"] * 1e3)
    spice.figure("ff_current_ma_rc", held_rc["current"] * 1e3)
    difference, high, low = spread(held_rc["supplies"])
    drop, stage = pin_drop(held_rc["vs"], held_rc["supplies"])
    spice.figure("ff_stage_difference_mv", difference * 1e3)
    spice.figure("ff_pin_drop_mv", drop * 1e3)
    describe("ff", held_rc["supplies"], difference, high, low, stage)
    spice.figure("cpu_s", spice.cpu_seconds() - before)
    return 0


if __name__ == "__main__":
    sys.exit(main())
