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

from benchlib import noise  # noqa: E402

LABELS = {"ring": "ring", "resistor": "filter resistor", "regulator": "regulator",
          "pump": "pump", "pfd_divider": "PFD and divider", "buffers": "phase buffer"}


def main():
    parser = argparse.ArgumentParser(description="Output phase noise by source from a saved noise budget.")
    parser.add_argument("budget", help="noise_budget.json from a bench's run folder")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "phase_noise_tt.png"))
    arguments = parser.parse_args()

    result = noise.load(arguments.budget)
    frequency = numpy.asarray(result["frequency_hz"])
    figure, axis = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    total = numpy.zeros(frequency.size)
    for name, curve in result["dbc"].items():
        curve = numpy.asarray(curve)
        total += 10 ** (curve / 10)
        label = f"{LABELS.get(name, name)}, {result['jitter_ps'][name]:.2f} ps"
        axis.semilogx(frequency, curve, label=label)
    axis.semilogx(frequency, 10 * numpy.log10(total), color="black",
                  label=f"total, {result['total_ps']:.2f} ps rms")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Output phase noise at {result['carrier_hz'] / 1e6:.0f} MHz, "
                   f"{result['corner']}, estimate", fontsize=9)
    axis.set_ylim(bottom=max(numpy.min(10 * numpy.log10(total)) - 40, -180))
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
