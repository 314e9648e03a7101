#!/usr/bin/env python3
"""Area estimate of the IP: the drawn ring core plus the devices of the undrawn blocks.

Each MIM capacitor counts with 0.5 um around it, each resistor with its heads, each
transistor with its fingers' diffusion and 0.3 um around, and every unit of an instance
with m counts; the undrawn blocks then get half again for wiring. A MIM capacitor may sit
over other circuits, which the estimate does not assume. The sampler loads are the
receiver's, not the IP's.
"""
import re
import sys
from pathlib import Path

WIRING = 1.5
NOT_IP = {"sampler_load", "ring_core", "bervane_core"}
RESISTOR_WIDTH = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}


def units(values):
    """Device count of an instance: m copies it; the kit's mult scales only its mismatch,
    and must equal m so that both describe the same devices."""
    count = float(values.get("m", 1))
    if "mult" in values and float(values["mult"]) != count:
        raise ValueError(f"m = {count:g} and mult = {values['mult']} disagree")
    if count < 1 or count != int(count):
        raise ValueError(f"m = {count:g} is not a whole number of devices")
    return int(count)


def device_area(line):
    values = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line.split("$")[0]))
    model = next((word for word in line.split() if word.startswith("sky130_fd_pr__")), None)
    if model is None:
        return 0.0
    if "cap_mim" in model:
        area = (float(values["w"]) + 1) * (float(values["l"]) + 1)
    elif "res_" in model:
        area = (RESISTOR_WIDTH[model.rsplit("_", 1)[1]] + 0.8) * (float(values["l"]) + 2.0)
    elif "fet" in model:
        fingers = int(float(values.get("nf", 1)))
        finger = float(values["w"]) / fingers
        area = (finger + 0.6) * (fingers * (float(values["l"]) + 0.29) + 0.89)
    else:
        raise ValueError(f"no area rule for {model}")
    return area * units(values)


def cell_area(path):
    return sum(device_area(line) for line in path.read_text().splitlines() if line.startswith("X"))


def instances(core_text, cell):
    return len(re.findall(rf"^x\S*\s.*\s{cell}\s*$", core_text, re.M | re.I))


def main():
    circuits = Path("circuits")
    ring_um2 = float(sys.argv[1])
    core = (circuits / "bervane_core.spice").read_text()
    undrawn = 0.0
    for path in sorted(circuits.glob("*.spice")):
        cell = path.stem
        if cell in NOT_IP:
            continue
        count = instances(core, cell)
        area = cell_area(path) * count
        print(f"{cell} = {area:.0f}")
        undrawn += area
    print(f"undrawn_um2 = {undrawn:.0f}")
    print(f"ip_um2 = {undrawn * WIRING + ring_um2:.0f}")


if __name__ == "__main__":
    main()
