#!/usr/bin/env python3
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "bervane_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")

# Power is read at the fast corner (ff, -40 C, 1.95 V), the larger of the two, with
# OpenSTA's default activity: both clocks at 40 MHz, every other input at 0.1
# transitions a clock period and duty 0.5, propagated through the logic.
POWER_CORNER = "fast"

# The derate is read from arrival times printed to 1 fs, so a path shorter than
# this would not resolve it to 0.001 %.
SHORTEST_PROBE_NS = 0.5

RULE = "=" * 74
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {text!r} is not finite")
    return value


# REPORT SECTIONS

def sections(text):
    """Titled sections as ORFS's report_metrics and the corners script write them:
    a rule of '=', the title, a rule of '-', then the body up to the next '=' rule."""
    lines = text.splitlines()
    result = {}
    k = 0
    while k < len(lines):
        if lines[k].strip() == RULE and k + 2 < len(lines) and set(lines[k + 2].strip()) == {"-"}:
            title = lines[k + 1].strip()
            if title in result:
                raise BenchError(f"section {title!r} appears twice")
            body = []
            k += 3
            while k < len(lines) and lines[k].strip() != RULE:
                body.append(lines[k])
                k += 1
            result[title] = "\n".join(body)
        else:
            k += 1
    return result


def section(text, title):
    found = sections(text)
    if title not in found:
        raise BenchError(f"no section {title!r}")
    return found[title]


# TIMING

SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")


def paths(body):
    """The paths of an OpenSTA report_checks listing, each as a dict with startpoint,
    endpoint, corner, arrival and slack."""
    if "No paths found" in body:
        raise BenchError("the timer found no path")
    result = []
    path = None
    for line in body.splitlines():
        stripped = line.strip()
        if stripped.startswith("Startpoint:"):
            path = {"startpoint": stripped.split(":", 1)[1].strip()}
            result.append(path)
            continue
        if path is None:
            continue
        if stripped.startswith("Endpoint:"):
            path["endpoint"] = stripped.split(":", 1)[1].strip()
        elif stripped.startswith("Corner:"):
            path["corner"] = stripped.split(":", 1)[1].strip()
        elif "data arrival time" in stripped and "arrival" not in path:
            match = ARRIVAL.match(line)
            if not match:
                raise BenchError(f"unparsed arrival line: {line.strip()}")
            path["arrival"] = number(match.group(1), "arrival")
        elif "slack (" in stripped:
            match = SLACK.match(line)
            if not match:
                raise BenchError(f"unparsed slack line: {line.strip()}")
            slack = number(match.group(1), "slack")
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise BenchError(f"slack and verdict disagree: {line.strip()}")
            path["slack"] = slack
    for path in result:
        missing = [key for key in ("endpoint", "corner", "arrival", "slack") if key not in path]
        if missing:
            raise BenchError(f"path from {path['startpoint']} has no {', '.join(missing)}")
    if not result:
        raise BenchError("no path in the listing")
    return result


def worst_slack(text, delay):
    """Worst slack in ns over the corners' sections of the corners report; delay "max"
    takes setup and recovery checks, "min" hold and removal checks."""
    found = sections(text)
    worst = math.inf
    for corner in CORNERS:
        title = f"{corner} {delay}"
        if title not in found:
            raise BenchError(f"no section {title!r}")
        for path in paths(found[title]):
            if path["corner"] != corner:
                raise BenchError(f"section {title!r} holds a path of corner {path['corner']}")
            worst = min(worst, path["slack"])
    return worst


def derate_pct(text):
    """The smallest derate in percent that the timer applied: each corner's probe path
    with the derate over the same path without it, late for max and early for min."""
    found = sections(text)
    smallest = math.inf
    for corner in CORNERS:
        for delay in ("max", "min"):
            probe = {}
            for stage in ("derated", "plain"):
                title = f"{stage} {corner} {delay}"
                if title not in found:
                    raise BenchError(f"no section {title!r}")
                listed = paths(found[title])
                if len(listed) != 1:
                    raise BenchError(f"section {title!r} holds {len(listed)} paths, not one")
                probe[stage] = listed[0]
            derated, plain = probe["derated"], probe["plain"]
            for key in ("startpoint", "endpoint", "corner"):
                if derated[key] != plain[key]:
                    raise BenchError(f"{corner} {delay}: the probes differ in {key}")
            if plain["corner"] != corner:
                raise BenchError(f"{corner} {delay}: the probe is of corner {plain['corner']}")
            if plain["arrival"] < SHORTEST_PROBE_NS:
                raise BenchError(f"{corner} {delay}: the probe path of {plain['arrival']} ns is too short")
            ratio = derated["arrival"] / plain["arrival"]
            percent = 100 * (ratio - 1 if delay == "max" else 1 - ratio)
            smallest = min(smallest, percent)
    return round(smallest, 3)


# ROUTING

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$")
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$")


def count(text, what):
    if not text.isdigit():
        raise BenchError(f"{what}: {text!r} is not a count")
    return int(text)


def route_violations(log, drc_report):
    """Violations left by the detailed router: the count of its last iteration (the
    log's last DRT-0199 before its last DRT-0198), which must match the markers of
    its DRC report, plus the antenna check's net violations after it."""
    lines = log.splitlines()
    done = [k for k, line in enumerate(lines) if line.startswith("[INFO DRT-0198]")]
    if not done:
        raise BenchError("the router log has no completed detailed route")
    last = done[-1]
    counts = []
    for line in lines[:last]:
        if "DRT-0199" in line:
            match = VIOLATIONS.match(line.strip())
            if not match:
                raise BenchError(f"unparsed router line: {line.strip()}")
            counts.append(count(match.group(1), "router violations"))
    if not counts:
        raise BenchError("the router log gives no violation count")
    markers = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if markers != counts[-1]:
        raise BenchError(f"the router log gives {counts[-1]} violations and its report {markers}")

    antenna = None
    for line in lines[last:]:
        if "ANT-0002" in line:
            match = ANTENNA.match(line.strip())
            if not match:
                raise BenchError(f"unparsed antenna line: {line.strip()}")
            antenna = count(match.group(1), "antenna violations")
    if antenna is None:
        raise BenchError("no antenna check after the detailed route")
    return counts[-1], antenna


# FINAL REPORT

AREA = re.compile(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.$")


def design_area(log):
    """Cell area in um^2 from report_design_area in the final report's log."""
    lines = [line.strip() for line in log.splitlines() if line.startswith("Design area")]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} design area lines in the final log, not one")
    match = AREA.match(lines[0])
    if not match:
        raise BenchError(f"unparsed design area line: {lines[0]}")
    return number(match.group(1), "design area")


USAGE_ROW = re.compile(rf"^\s+([A-Za-z][A-Za-z -]*?)\s+(\S+)\s+({NUMBER})\s*$")


def cell_count(log):
    """Instances of report_cell_usage in the final log, less fill and tap cells."""
    lines = log.splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith("Cell type report:")]
    if len(starts) != 1:
        raise BenchError(f"{len(starts)} cell type reports in the final log, not one")
    rows = {}
    for line in lines[starts[0] + 1:]:
        match = USAGE_ROW.match(line)
        if not match:
            raise BenchError(f"unparsed cell usage line: {line.strip()}")
        name = match.group(1)
        rows[name] = count(match.group(2), f"cell usage {name}")
        if name == "Total":
            break
    else:
        raise BenchError("the cell type report has no total")
    total = rows.pop("Total")
    if not rows or sum(rows.values()) != total:
        raise BenchError(f"cell usage rows add up to {sum(rows.values())}, not {total}")
    return total - rows.get("Fill cell", 0) - rows.get("Tap cell", 0)


POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%$")


def total_power_uw(report, corner):
    """Total power in uW at corner from the report_power section of the final report."""
    body = section(report, "finish report_power").splitlines()
    starts = [k for k, line in enumerate(body) if line.strip() == f"Corner: {corner}"]
    if len(starts) != 1:
        raise BenchError(f"{len(starts)} power reports of corner {corner}, not one")
    header = False
    for line in body[starts[0] + 1:]:
        stripped = line.strip()
        if stripped.startswith("Corner:"):
            break
        if stripped.split()[:5] == ["Group", "Internal", "Switching", "Leakage", "Total"]:
            header = True
        if stripped.startswith("Total"):
            match = POWER_TOTAL.match(stripped)
            if not header or not match:
                raise BenchError(f"unparsed power line: {stripped}")
            internal, switching, leakage, total = (number(match.group(k), "power") for k in range(1, 5))
            # Each column is printed to three digits.
            if abs(internal + switching + leakage - total) > 0.01 * total:
                raise BenchError(f"power columns do not add up: {stripped}")
            return total * 1e6
    raise BenchError(f"no total power at corner {corner}")


# RUN

def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None


def run_flow(work, log_path):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise BenchError("FLOW_HOME does not hold the flow's Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", "finish"]
    with open(log_path, "w") as log:
        completed = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment, cwd=work)
    if completed.returncode != 0:
        tail = read(log_path).splitlines()[-15:]
        raise BenchError(f"the flow stopped with exit code {completed.returncode}:\n" + "\n".join(tail))


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / "flow"
    run_flow(work, folder / "flow.log")

    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    corners = read(reports / "6_corners.rpt")
    final_log = read(logs / "6_report.log")
    drc, antenna = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    print(f"routing: {drc} DRC violations, {antenna} antenna nets")

    print(f"setup_slack_ns = {worst_slack(corners, 'max'):.4f}")
    print(f"hold_slack_ns = {worst_slack(corners, 'min'):.4f}")
    print(f"route_violations = {drc + antenna}")
    print(f"derate_pct = {derate_pct(corners):.3f}")
    print(f"logic_area_um2 = {design_area(final_log):.0f}")
    print(f"logic_power_uw = {total_power_uw(read(reports / '6_finish.rpt'), POWER_CORNER):.1f}")
    print(f"cells = {cell_count(final_log)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
