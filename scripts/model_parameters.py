#!/usr/bin/env python3
import argparse
import hashlib
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from benchlib import svmodel  # noqa: E402

SCRIPT = "scripts/model_parameters.py"
TARGET = ROOT / "model" / "parameters"
# signoff/bervane.toml's corners, signoff/bervane_range.toml's crossings and the fourth
# crossing of signoff/crossings/bervane_crossings.toml
CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot_low", "ss_hot_low_passives", "ff_high_passives")


def source_file(run, corner):
    """The model bench's parameter file of a corner, from a run folder or the file itself."""
    run = pathlib.Path(run)
    if run.is_file():
        return run
    found = sorted(run.glob(f"**/model/{corner}/model_params.json"))
    if len(found) != 1:
        raise SystemExit(f"expected one model/{corner}/model_params.json under {run}, found {len(found)}")
    return found[0]


def convert(parameters, corner, origin):
    """The committed form: the run's parameters unchanged, with where they came from."""
    if parameters.get("corner") != corner:
        raise SystemExit(f"the run holds corner {parameters.get('corner')!r}, not {corner}")
    try:
        svmodel.parameter_text(parameters)
    except svmodel.ModelError as error:
        raise SystemExit(f"the model can't read these parameters: {error}") from None
    result = dict(parameters)
    result["made_by"] = {"script": SCRIPT, **origin}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Copy the model bench's parameters of one corner into model/parameters.")
    parser.add_argument("source", help="signoff's output folder of the model run, or its model_params.json")
    parser.add_argument("--corner", required=True, choices=CORNERS)
    parser.add_argument("--run", required=True,
                        help="the run, as the command and the commit it ran on")
    arguments = parser.parse_args(argv)

    path = source_file(arguments.source, arguments.corner)
    data = path.read_bytes()
    origin = {"run": arguments.run, "file": str(path.resolve().relative_to(ROOT))
              if path.resolve().is_relative_to(ROOT) else str(path.resolve()),
              "sha256": hashlib.sha256(data).hexdigest()}
    result = convert(json.loads(data), arguments.corner, origin)
    TARGET.mkdir(parents=True, exist_ok=True)
    target = TARGET / f"{arguments.corner}.json"
    target.write_text(json.dumps(result, indent=1) + "\n")
    print(f"{target.relative_to(ROOT)} from {origin['file']}")


if __name__ == "__main__":
    main()
