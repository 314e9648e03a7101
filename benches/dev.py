#!/usr/bin/env python3
"""Run one bench at one corner outside signoff, while designing."""
import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"


def header(corner, seed):
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = {"nom": "typical"}.get(res, res), {"nom": "typical"}.get(cap, cap)
    mismatch = 1 if seed else 0
    lines = [f"* {corner['name']}",
             f".param MC_MM_SWITCH={mismatch}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {MODELS}/continuous/{name}.spice")
    lines += [f".include {MODELS}/corners/{process}.spice",
              f".include {MODELS}/corners/{process}/specialized_cells.spice",
              f".include {MODELS}/rescap/res_{rescap[0]}__cap_{rescap[1]}.spice",
              f".include {MODELS}/rescap/res_{rescap[0]}__cap_{rescap[1]}__lin.spice",
              f".option seed={seed or 1}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", default="")
    parser.add_argument("--vdd", type=float, help="override the corner's supply")
    parser.add_argument("--temp", type=float, help="override the corner's temperature")
    parser.add_argument("--process", help="override the corner's process")
    args = parser.parse_args()

    limits = tomllib.loads((ROOT / "signoff/bervane.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff/bervane.toml").read_text())
    corners = {c["name"]: dict(c) for c in limits["corner"]}
    corner = corners[args.corner]
    for key in ("vdd", "temp", "process"):
        if getattr(args, key) is not None:
            corner[key] = getattr(args, key)
    bench = {b["name"]: b for b in config["bench"]}[args.bench]

    name = "-".join(str(corner[k]) for k in ("name", "process", "vdd", "temp"))
    folder = ROOT / "runs" / "dev" / args.bench / (name + (f"-s{args.seed}" if args.seed else ""))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, args.seed))
    cells = bench["cell"] if isinstance(bench["cell"], list) else [bench["cell"]]
    (folder / "cells.spice").write_text(
        "".join((ROOT / "circuits" / f"{cell}.spice").read_text() + "\n" for cell in cells))

    env = dict(os.environ,
               SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"),
               SIGNOFF_DIR=str(folder),
               SIGNOFF_CORNER=corner["name"],
               SIGNOFF_PROCESS=corner["process"],
               SIGNOFF_VDD=str(corner["vdd"]),
               SIGNOFF_TEMP=str(corner["temp"]),
               SIGNOFF_SEED=args.seed)
    sys.exit(subprocess.call(bench["command"], shell=True, cwd=ROOT, env=env))


if __name__ == "__main__":
    main()
