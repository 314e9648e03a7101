import math
import pathlib
import re
import resource
import shutil
import subprocess
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
LOGIC = RTL / "bervane_logic.sv"
SOURCES = ["model_pkg.sv", "pfd_model.sv", "pump_model.sv", "filter_model.sv",
           "regulator_model.sv", "ring_model.sv", "buffer_model.sv", "divider_model.sv",
           "span_model.sv", "bervane_model.sv", "model_harness.sv"]

SCALARS = ("fref", "vmid", "pump_up_sens", "pump_dn_sens", "pfd_delay", "pfd_reset", "pfd_sens",
           "pfd_fb_delay", "pfd_fb_sens", "lpf_r",
           "lpf_c1", "lpf_c2", "hold_start", "hold_slew", "hold_r_c1", "hold_r_vctrl", "reg_pole",
           "kvs", "div_delay", "div_sens", "buf_delay", "buf_sens")
POSITIVE = ("fref", "vmid", "pfd_reset", "lpf_r", "lpf_c1", "lpf_c2", "hold_slew", "hold_r_c1",
            "hold_r_vctrl", "reg_pole")
TABLES = {"pump": ("pump_v", "pump_up", "pump_dn"), "psr": ("psr_f", "psr_mag", "psr_phase")}
# The ring against vdd at a held vs and vdd into vctrl, on the psr grid; the ripple runs need
# them, the logic bench's parameter files predate them
SUPPLY = ("kvdd", "kvdd_slow", "kvdd_pole", "ctrl_mag", "ctrl_phase")
# The span monitor's thresholds under and over vmid (V); without them the model takes the
# circuit's at tt
SPAN = ("span_below", "span_above")
BANDS = 8
ICP_CODES = 4

# Ripple paths, as bits of the model's path mask
PATHS = {"ring": 1, "buffer": 2, "divider": 4, "pfd": 8, "pump": 16, "load": 32, "vctrl": 64}

# Output lines of the harness and their count of numbers
LINES = {"edge": 2, "preset": 2, "ripple": 3, "release": 1, "cold": 3, "unlocked": 1,
         "logic": 9, "filter": 3, "warm": 1, "end": 1}
TRACE = ("time", "pd", "hold", "kick", "band", "locked", "cal_fail", "lol", "span_exit")
FINISH = re.compile(r"- \S+:\d+: Verilog \$finish")

# Everything is compiled at -O0 into one file beside Verilator's runtime. Split output nearly
# doubles the build's CPU and -O1 adds about 40%, while every scenario runs in under a
# second at -O0.
MAKE_FLAGS = "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"
BUILD_JOBS = 2


class ModelError(RuntimeError):
    pass


# PARAMETER FILE

def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"parameter {name} = {value!r} is not finite")
    return number


def _array(parameters, name, count=None):
    """A list parameter, given whole under its name or as name_k keys."""
    if name in parameters:
        values = parameters[name]
        if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
            raise ModelError(f"parameter {name} must be a list")
        values = [_number(f"{name}_{k}", v) for k, v in enumerate(values)]
    else:
        if count is None:
            raise ModelError(f"missing parameter {name}")
        keys = [f"{name}_{k}" for k in range(count)]
        missing = [key for key in keys if key not in parameters]
        if missing:
            raise ModelError(f"missing parameter {missing[0]}")
        values = [_number(key, parameters[key]) for key in keys]
    if count is not None and len(values) != count:
        raise ModelError(f"{name} has {len(values)} values, expected {count}")
    return values


def supply_lines(parameters, count):
    """Lines of the supply paths beside vs, all of them or none."""
    given = [name for name in SUPPLY if name in parameters or f"{name}_0" in parameters]
    if not given:
        return []
    if len(given) != len(SUPPLY):
        raise ModelError("the supply paths need " + ", ".join(SUPPLY))
    pole = _number("kvdd_pole", parameters["kvdd_pole"])
    if pole <= 0:
        raise ModelError(f"parameter kvdd_pole = {pole} must be positive")
    magnitude = _array(parameters, "ctrl_mag", count)
    if min(magnitude) <= 0:
        raise ModelError("ctrl magnitudes must be positive")
    phase = list(numpy.unwrap(_array(parameters, "ctrl_phase", count)))
    lines = [f"kvdd {_number('kvdd', parameters['kvdd'])!r}",
             f"kvdd_slow {_number('kvdd_slow', parameters['kvdd_slow'])!r}", f"kvdd_pole {pole!r}"]
    lines += [f"ctrl_mag_{k} {value!r}" for k, value in enumerate(magnitude)]
    lines += [f"ctrl_phase_{k} {float(value)!r}" for k, value in enumerate(phase)]
    return lines


def _count(parameters, name):
    if name not in parameters:
        return None
    value = _number(name, parameters[name])
    if value != int(value) or value < 2:
        raise ModelError(f"{name} = {value} is not a count of 2 or more")
    return int(value)


def parameter_text(parameters):
    """The model's 'name value' lines from a dict of the contract's keys."""
    lines = []
    for name in SCALARS:
        if name not in parameters:
            raise ModelError(f"missing parameter {name}")
        value = _number(name, parameters[name])
        if name in POSITIVE and value <= 0:
            raise ModelError(f"parameter {name} = {value} must be positive")
        lines.append(f"{name} {value!r}")

    span = [name for name in SPAN if name in parameters]
    if span and len(span) != len(SPAN):
        raise ModelError("the span monitor needs " + " and ".join(SPAN))
    for name in span:
        value = _number(name, parameters[name])
        if value <= 0:
            raise ModelError(f"parameter {name} = {value} must be positive")
        lines.append(f"{name} {value!r}")

    for group, names in TABLES.items():
        count = _count(parameters, f"{group}_count")
        columns = [_array(parameters, name, count) for name in names]
        count = len(columns[0])
        if count < 2 or any(len(column) != count for column in columns):
            raise ModelError(f"{group} tables need two or more points of equal count")
        if numpy.any(numpy.diff(columns[0]) <= 0):
            raise ModelError(f"{names[0]} must rise")
        if group == "psr":
            if min(columns[0]) <= 0 or min(columns[1]) <= 0:
                raise ModelError("psr frequencies and magnitudes must be positive")
            # unwrapped, so that interpolation never crosses a jump of 2 pi
            columns[2] = list(numpy.unwrap(columns[2]))
        lines.append(f"{group}_count {count}")
        for name, column in zip(names, columns):
            lines += [f"{name}_{k} {float(value)!r}" for k, value in enumerate(column)]
        if group == "psr":
            lines += supply_lines(parameters, count)

    count = _count(parameters, "ring_count")
    grid = _array(parameters, "ring_v", count)
    count = len(grid)
    if count < 2 or numpy.any(numpy.diff(grid) <= 0):
        raise ModelError("ring_v needs two or more rising points")
    lines.append(f"ring_count {count}")
    lines += [f"ring_v_{k} {value!r}" for k, value in enumerate(grid)]
    # A band left out (None in ring_f) has no table, and the model stops if it is used.
    if "ring_f" in parameters:
        bands = parameters["ring_f"]
        if isinstance(bands, (str, bytes)) or len(bands) != BANDS:
            raise ModelError(f"ring_f must hold {BANDS} bands")
        rows = [None if row is None else _array({f"ring_f_{b}": row}, f"ring_f_{b}", count)
                for b, row in enumerate(bands)]
    else:
        rows = [_array(parameters, f"ring_f_{b}", count) for b in range(BANDS)]
    if all(row is None for row in rows):
        raise ModelError("no band has a ring table")
    for band, row in enumerate(rows):
        if row is None:
            continue
        if min(row) < 0:
            raise ModelError(f"ring_f_{band} holds a negative frequency")
        lines += [f"ring_f_{band}_{k} {value!r}" for k, value in enumerate(row)]

    ratios = _array(parameters, "icp_ratio", ICP_CODES)
    lines += [f"icp_ratio_{code} {value!r}" for code, value in enumerate(ratios)]
    return "\n".join(lines) + "\n"


def write_parameters(parameters, path):
    path = pathlib.Path(path)
    path.write_text(parameter_text(parameters))
    return path


# BUILD AND RUN

def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _plusarg(name, value):
    if isinstance(value, (bool, numpy.bool_)):
        value = int(value)
    elif isinstance(value, (float, numpy.floating)):
        value = repr(float(value))
    elif isinstance(value, (int, numpy.integer)):
        value = int(value)
    return f"+{name}={value}"


class Model:
    """The loop model built once in folder around the RTL in rtl (the project's by default).

    Without logic given, the RTL is built in when bervane_logic.sv exists, and otherwise only
    the preset scenarios can run.
    """

    def __init__(self, folder, logic=None, rtl=RTL):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        rtl = pathlib.Path(rtl)
        if logic is None:
            logic = (rtl / LOGIC.name).is_file()
        if logic and not (rtl / LOGIC.name).is_file():
            raise ModelError(f"no control logic at {rtl / LOGIC.name}")
        self.logic = bool(logic)
        self.runs = []

        sources = []
        if self.logic:
            # packages first, so that the modules after them can import them
            files = sorted(rtl.glob("*.sv"), key=lambda path: ("pkg" not in path.name, path.name))
            sources += [str(path.resolve()) for path in files]
        sources += [str(MODEL / name) for name in SOURCES]
        command = ["verilator", "--binary", "--timing", "--sched-zero-delay",
                   "--timescale", "1ps/1fs", "--top-module", "model_harness",
                   "--Mdir", "build", "-o", "model", "--build-jobs", str(BUILD_JOBS),
                   "--output-split", "0", "-Wno-SYMRSVDWORD", "-MAKEFLAGS", MAKE_FLAGS]
        if not self.logic:
            command += ["-DMODEL_WITHOUT_LOGIC", "-Wno-WAITCONST"]
        shutil.rmtree(self.folder / "build", ignore_errors=True)
        self.binary = self.folder / "build" / "model"

        before, start = _cpu(), time.monotonic()
        try:
            result = subprocess.run(command + sources, cwd=self.folder, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise ModelError("verilator is not installed") from None
        self.build_cpu = _cpu() - before
        self.build_wall = time.monotonic() - start
        (self.folder / "build.log").write_text(result.stdout)
        if result.returncode != 0 or not self.binary.is_file():
            errors = [line for line in result.stdout.splitlines()
                      if "%Error" in line or "%Warning" in line]
            raise ModelError(f"model build failed (exit {result.returncode}): "
                             + "; ".join(errors[:5]))

    def run(self, scenario, parameters, name, **arguments):
        """Run one scenario on a parameter file and return its parsed lines as (kind, values)."""
        parameters = pathlib.Path(parameters).resolve()
        command = [str(self.binary), f"+parameters={parameters}", f"+scenario={scenario}",
                   "+verilator+quiet", "+verilator+seed+1"]
        command += [_plusarg(key, value) for key, value in arguments.items() if value is not None]
        before, start = _cpu(), time.monotonic()
        result = subprocess.run(command, cwd=self.folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        self.runs.append({"name": name, "scenario": scenario, "cpu": _cpu() - before,
                          "wall": time.monotonic() - start})
        (self.folder / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout)
        lines = result.stdout.splitlines()
        failures = [line for line in lines
                    if line.startswith("fail ") or "%Error" in line or "%Fatal" in line]
        if result.returncode != 0 or failures:
            detail = "; ".join(failures[:3]) or "; ".join(lines[-3:])
            raise ModelError(f"{name}: model exit {result.returncode}: {detail}")
        return parse(result.stdout, name)

    # SCENARIOS

    def step(self, parameters, band, n, vctrl, first_fb, shift, cycles, name="step", aligned=0,
             jump=0.0, **hooks):
        """Reference edge times and fb minus ref (s) from a preset loop.

        The first reference edge comes shift after the first fb edge. With aligned, the edges
        from that one on come jump later still, so the step falls on reference edge aligned.
        """
        if aligned:
            hooks.update(aligned=aligned, jump=float(jump))
        lines = self.run("step", parameters, name, band=band, n=n, vctrl=float(vctrl),
                         first_fb=float(first_fb), shift=float(shift), cycles=cycles,
                         timeout=float(first_fb + shift + (cycles + 2) * 1e-6), **hooks)
        edges = numpy.array([values for kind, values in lines if kind == "edge"])
        if edges.shape != (cycles, 2):
            raise ModelError(f"{name}: {len(edges)} reference edges, expected {cycles}")
        return edges[:, 0], edges[:, 1]

    def cold(self, parameters, n, name="cold", timeout=60e-6, **options):
        """Lock time and lock flag time from pd release (s), the band in lock, and the logic's
        outputs at each change (times from pd release).

        options are the harness's plusargs: length (a fixed run, which may end unlocked),
        lock_hold, bus (a file of writes), the ring hooks ring_cap, ring_scale, ring_offset
        and ring_drift, and warm with warm_delay (a parameter file that replaces the first
        that long after the first lock; its time from pd release is returned as warm).
        """
        if not self.logic:
            raise ModelError("the cold start needs the control logic, which this build lacks")
        lines = self.run("cold", parameters, name, n=n, timeout=float(timeout), **options)
        release = [values[0] for kind, values in lines if kind == "release"]
        if len(release) != 1:
            raise ModelError(f"{name}: pd was never released")
        trace = [dict(zip(TRACE, [values[0] - release[0]] + [int(v) for v in values[1:]]))
                 for kind, values in lines if kind == "logic"]
        warm = [values[0] - release[0] for kind, values in lines if kind == "warm"]
        result = {"lock_time": None, "locked_at": None, "band": None, "trace": trace,
                  "warm": warm[0] if warm else None}
        for kind, values in lines:
            if kind == "cold":
                result.update(lock_time=values[0], locked_at=values[1], band=int(values[2]))
                return result
            if kind == "unlocked":
                return result
        raise ModelError(f"{name}: no lock result")

    def ripple(self, parameters, amplitude, frequency, settle, periods=1, n=16, band=None,
               paths=None, name="ripple"):
        """Peak-to-peak time interval error of out0 (s) over whole ripple periods, in lock.

        The result also holds the window and the run's simulated length (s), the out0 edges
        measured, and the band and vctrl of the preset. paths names the tone's paths (all of
        PATHS by default).
        """
        mask = sum(PATHS[path] for path in (paths or PATHS))
        window = periods / frequency
        lines = self.run("ripple", parameters, name, amplitude=float(amplitude),
                         frequency=float(frequency), settle=float(settle), periods=periods, n=n,
                         band=band, paths=mask, timeout=float(settle + window + 1e-6))
        preset = [values for kind, values in lines if kind == "preset"]
        result = [values for kind, values in lines if kind == "ripple"]
        if len(preset) != 1 or len(result) != 1:
            raise ModelError(f"{name}: no ripple result")
        return {"tie_pp": result[0][0], "window": result[0][1], "edges": int(result[0][2]),
                "length": lines[-1][1][0], "band": int(preset[0][0]), "vctrl": preset[0][1]}

    def filter(self, parameters, vctrl, c1, current, duration, hold=False, samples=4,
               name="filter"):
        """(time, vctrl, c1) rows of the filter alone."""
        lines = self.run("filter", parameters, name, vctrl=float(vctrl), c1=float(c1),
                         current=float(current), duration=float(duration), hold=int(hold),
                         samples=samples, timeout=float(2 * duration + 1e-9))
        rows = numpy.array([values for kind, values in lines if kind == "filter"])
        if rows.shape != (samples, 3):
            raise ModelError(f"{name}: {len(rows)} filter samples, expected {samples}")
        return rows


def parse(text, name="run"):
    lines = []
    ended = False
    for line in text.splitlines():
        if not line.strip() or FINISH.fullmatch(line):
            continue
        words = line.split()
        if ended or words[0] not in LINES or len(words) != LINES[words[0]] + 1:
            raise ModelError(f"{name}: unparsed line: {line}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise ModelError(f"{name}: unparsed line: {line}") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{name}: not a number in: {line}")
        lines.append((words[0], values))
        ended = words[0] == "end"
    if not ended:
        raise ModelError(f"{name}: the run did not reach its end")
    return lines
