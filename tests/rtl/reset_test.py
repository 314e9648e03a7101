#!/usr/bin/env python3
import re
import sys

import icarus

PATTERNS = {
    "unknown": re.compile(r"unknown (known|idle) (\w+(?:\[\d\])?)"),
    "checked": re.compile(r"checked (known|idle) (\d+)"),
}
INSTANCES = ("known", "idle")


def unknown_outputs(lines):
    records = icarus.parse(lines, PATTERNS)
    checked = [match.group(1) for name, match in records if name == "checked"]
    if sorted(checked) != sorted(INSTANCES):
        raise icarus.BenchError(f"expected one check of each of {INSTANCES}, got {checked}")
    if any(int(match.group(2)) == 0 for name, match in records if name == "checked"):
        raise icarus.BenchError("an instance was checked on no output bit")
    return [f"{match.group(1)} {match.group(2)}" for name, match in records if name == "unknown"]


def main():
    try:
        lines = icarus.run(icarus.ROOT, icarus.ROOT / "tests" / "rtl" / "reset_test.sv", "reset_test")
        unknown = unknown_outputs(lines)
    except icarus.BenchError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    for bit in unknown:
        print(f"unknown after reset: {bit}", file=sys.stderr)
    print(f"unknown_outputs = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
