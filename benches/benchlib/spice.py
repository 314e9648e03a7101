import os
import pathlib
import re
import resource
import subprocess

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# Lines that void a run. ngspice often exits 0 after these.
FATAL = re.compile(
    r"(^error|\berror:|timestep too small|singular matrix|simulation\(s\) aborted|"
    r"could not find a valid modelname|unknown subckt|no such vector|failed!|"
    r"cannot open|can't find|not found)",
    re.IGNORECASE | re.MULTILINE)

# Benign lines that match the pattern above
BENIGN = re.compile(r"(warning: can't find the initialization file|"
                    r"note: can't find the initialization file)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class Environment:
    """Corner, models and cells of one bench run, taken from signoff's variables."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_VDD", "SIGNOFF_CORNER") if not env.get(name)]
        if missing:
            raise SimulationError("missing environment: " + ", ".join(missing))
        self.header = pathlib.Path(env["SIGNOFF_HEADER"]).resolve()
        self.netlist = pathlib.Path(env["SIGNOFF_NETLIST"]).resolve()
        self.folder = pathlib.Path(env["SIGNOFF_DIR"]).resolve()
        self.vdd = float(env["SIGNOFF_VDD"])
        self.corner = env["SIGNOFF_CORNER"]
        self.temp = float(env.get("SIGNOFF_TEMP", "25"))
        self.seed = env.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing file: {path}")

    def includes(self, core=True):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if core:
            lines.append(f".include {ROOT / 'circuits' / 'bervane_core.spice'}")
        return "\n".join(lines)


def loaded_outputs():
    """Lines for the ring's outputs as bervane_core has them: the eight phase buffers
    (inputs p0 to p7, input stages on vs, powered up), a sampler clock load and a 10 fF
    wire estimate on each output, the prescaler on buffer 0's tap (its mode input on node
    mc, its output on node prescaled) and a prescaler dummy on each other tap, with a 4 fF
    wire estimate on each tap."""
    lines = []
    for k in range(8):
        lines += [f"xbuffer{k} vdd 0 vs 0 p{k} out{k} tap{k} phase_buffer",
                  f"xsampler{k} vdd 0 out{k} sampler_load",
                  f"cw_out{k} out{k} 0 10f",
                  f"cw_tap{k} tap{k} 0 4f"]
    lines.append("xprescaler vdd 0 tap0 mc prescaled prescaler")
    lines += [f"xdummy{k} vdd 0 tap{k} prescaler_dummy" for k in range(1, 8)]
    return "\n".join(lines)


def buffered_phases():
    """Lines for the ring's eight phase buffers (input stages on vs, powered up) with the
    wire estimates on each output and tap, without the sampler clocks and divider inputs
    behind them.

    Those loads draw from vdd and sit behind three inverters of each buffer: taken off, they
    moved the ring's frequency by 0.01 to 0.04 % at tt, ss and ff and took 40 to 55 % off
    the CPU of a ring transient (measured before the buffers had their input stage on vs).
    Benches that read only the ring's frequency, vs or the
    ring's current use this; benches that read the buffers' outputs keep loaded_outputs."""
    lines = []
    for k in range(8):
        lines += [f"xbuffer{k} vdd 0 vs 0 p{k} out{k} tap{k} phase_buffer",
                  f"cw_out{k} out{k} 0 10f",
                  f"cw_tap{k} tap{k} 0 4f"]
    return "\n".join(lines)


def run(env, name, body, vectors, title=None, core=True, commands=("run",)):
    """Run one deck and return its saved vectors as a dict of arrays.

    body holds the circuit and analysis lines; vectors names what wrdata writes.
    commands are the control lines that run the analysis (a run in spans, for example).
    The first column of the result is the scale (time or frequency).
    """
    data = env.folder / name / "data.txt"
    if data.exists():
        data.unlink()
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12", *commands,
               f"wrdata {data} " + " ".join(vectors)]
    launch(env, name, body, control, title, core)
    return read_table(data, len(vectors))


def launch(env, name, body, control, title=None, core=True):
    """Write a deck with the given .control lines into its own folder, run it, and return
    the folder. Raises when ngspice fails or its log holds a fatal line."""
    folder = env.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "deck.sp"
    deck.write_text("\n".join([title or f"* bervane {name}", env.includes(core), body,
                               ".control", *control, ".endc", ".end", ""]))
    log = folder / "deck.log"
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder,
                               stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if FATAL.search(line) and not BENIGN.search(line)]
    if code != 0 or bad:
        raise SimulationError(f"{deck}: exit {code}; " + "; ".join(bad[:5]))
    return folder


def read_table(path, count):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"no output: {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"too few lines in {path}")
    names = lines[0].split()
    if len(names) != count + 1:
        raise SimulationError(f"{path}: {len(names)} columns, expected {count + 1}")
    try:
        values = numpy.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unparsed line ({error})") from None
    if values.ndim != 2 or values.shape[1] != count + 1 or not numpy.all(numpy.isfinite(values)):
        raise SimulationError(f"{path}: garbled table")
    return {name: values[:, i] for i, name in enumerate(names)}


def figure(name, value):
    if not numpy.isfinite(value):
        raise SimulationError(f"{name} is not a number")
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    """User and system CPU seconds of every finished child process: the simulations."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
