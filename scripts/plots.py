#!/usr/bin/env python3
import argparse
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib  # noqa: E402
matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

PLOTS = ROOT / "doc" / "plots"


def tuning(folder):
    """Tuning curves from the points that the bands bench ran, with each usable span marked."""
    folder = pathlib.Path(folder)
    table = numpy.atleast_2d(numpy.loadtxt(folder / "tuning.txt"))
    spans = numpy.atleast_2d(numpy.loadtxt(folder / "spans.txt"))
    figure, axis = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in range(8):
        rows = table[(table[:, 0] == band) & (table[:, 2] > 0)]
        line, = axis.plot(rows[:, 1], rows[:, 2] / 1e6, marker=".", linewidth=0.8, label=f"band {band}")
        for _, low, high in spans[spans[:, 0] == band]:
            inside = numpy.linspace(low, high, 20)
            axis.plot(inside, numpy.interp(inside, rows[:, 1], rows[:, 2]) / 1e6,
                      color=line.get_color(), linewidth=2.5)
    axis.axhspan(480, 640, color="0.9", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_title("Tuning curves at tt, extracted ring (bands bench); usable spans bold", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(PLOTS / "tuning_tt.png")


def lock(folder):
    folder = pathlib.Path(folder)
    settling = numpy.loadtxt(folder / "settling.txt")
    figure, axis = pyplot.subplots(figsize=(5.5, 3.2), dpi=110)
    cycles = numpy.arange(len(settling))
    axis.plot(cycles, settling[:, 1] * 1e12, marker=".", label="settling run (fitted ring and divider)")
    rows = numpy.atleast_2d(numpy.loadtxt(folder / "transistor_error.txt"))
    axis.plot(numpy.arange(len(rows)), rows[:, 1] * 1e12, marker="x",
              label="transistor run (every block on transistors)")
    axis.plot(numpy.arange(len(rows)), rows[:, 2] * 1e12, marker="+",
              label="model from the same preset and step")
    axis.axhspan(-100, 100, color="0.9", zorder=0)
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("t_fb - t_ref (ps)")
    axis.set_title("Lock transient at tt, N = 16, extracted ring (loop bench)", fontsize=9)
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
