#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib  # noqa: E402
matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
STEPS = 9
JOBS = 4


def signoff_variables(folder):
    """The variables of a bench's run folder left by signoff (header.spice and cells.spice)."""
    folder = pathlib.Path(folder).resolve()
    header = folder / "header.spice"
    found = re.search(r"^\.param vdd=([0-9.]+)\s*$", header.read_text(), re.MULTILINE)
    if not found:
        raise SystemExit(f"{header}: no '.param vdd=' line")
    return dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                SIGNOFF_DIR=str(folder / "tuning"), SIGNOFF_VDD=found.group(1),
                SIGNOFF_CORNER=folder.name)


def tuning(folder):
    os.environ.update(signoff_variables(folder))
    import bands
    from benchlib import pumprange, spice

    env = spice.Environment()
    vmid = pumprange.control_range(env).vmid
    levels = numpy.linspace(0.65, env.vdd - 0.3, STEPS)
    jobs = [(band, vctrl) for band in range(8) for vctrl in levels]

    def point(job):
        band, vctrl = job
        # the low-end timing reads down to 50 MHz, the others stop near 270 MHz
        kind = "low" if vctrl < vmid - 0.1 else "mid" if vctrl <= vmid else "high"
        return bands.measure(env, vmid, vctrl, band, kind, f"sweep{vctrl:.3f}")[0]

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        frequency = list(pool.map(point, jobs))
    table = numpy.array([(band, vctrl, f) for (band, vctrl), f in zip(jobs, frequency)])
    numpy.savetxt(env.folder / "tuning.txt", table, header="band vctrl_v frequency_hz")

    figure, axis = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in range(8):
        rows = table[table[:, 0] == band]
        axis.plot(rows[:, 1], rows[:, 2] / 1e6, marker=".", label=f"band {band}")
    axis.axhspan(480, 640, color="0.9", zorder=0)
    axis.axvline(vmid, color="0.5", linestyle=":")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_title("Tuning curves, tt, schematic with regulator and loads", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(PLOTS / "tuning_tt.png")


def lock(folder):
    folder = pathlib.Path(folder)
    settling = numpy.loadtxt(folder / "settling.txt")
    figure, axis = pyplot.subplots(figsize=(5.5, 3.2), dpi=110)
    cycles = numpy.arange(len(settling))
    axis.plot(cycles, settling[:, 1] * 1e12, marker=".", label="settling run (fitted ring and divider)")
    transistors = folder / "transistor_error.txt"
    if transistors.exists():
        rows = numpy.atleast_2d(numpy.loadtxt(transistors))
        axis.plot(numpy.arange(len(rows)), rows[:, 1] * 1e12, marker="x",
                  label="transistor run (every block on transistors)")
    axis.axhspan(-100, 100, color="0.9", zorder=0)
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("t_fb - t_ref (ps)")
    axis.set_title("Lock transient at tt, N = 16, schematic (loop bench)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "lock_tt.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=["tuning", "lock"])
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args()
    PLOTS.mkdir(parents=True, exist_ok=True)
    if not args.folder:
        parser.error("give the run folder that signoff left for the bench at tt "
                     "(bands for tuning, loop for lock)")
    if args.plot == "tuning":
        tuning(args.folder)
    else:
        lock(args.folder)


if __name__ == "__main__":
    main()
