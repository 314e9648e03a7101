#!/usr/bin/env python3
import re
import sys

import icarus

PATTERNS = {
    "case": re.compile(r"case (\S+) (pass|fail)"),
    "fail": re.compile(r"fail (\S+): (.+)"),
    "info": re.compile(r"info (\S+): (.+)"),
    "failures": re.compile(r"failures = (\d+)"),
    "unreachable_cases": re.compile(r"unreachable_cases = (\d+)"),
}


def figures(lines):
    records = icarus.parse(lines, PATTERNS)
    counts = {}
    for name in ("failures", "unreachable_cases"):
        values = [int(match.group(1)) for kind, match in records if kind == name]
        if len(values) != 1:
            raise icarus.BenchError(f"expected one {name} line, got {len(values)}")
        counts[name] = values[0]
    cases = [match.group(1) for kind, match in records if kind == "case"]
    if not cases or len(cases) != len(set(cases)):
        raise icarus.BenchError(f"missing or repeated cases: {cases}")
    failed = [f"{match.group(1)}: {match.group(2)}" for kind, match in records if kind == "fail"]
    if len(failed) != counts["failures"]:
        raise icarus.BenchError(f"{len(failed)} failure lines against failures = {counts['failures']}")
    failed_cases = {match.group(1) for kind, match in records if kind == "case" and match.group(2) == "fail"}
    if failed_cases != {line.split(":")[0] for line in failed}:
        raise icarus.BenchError("case verdicts disagree with the failure lines")
    notes = [f"{match.group(1)}: {match.group(2)}" for kind, match in records if kind == "info"]
    return counts, failed, notes


def main():
    try:
        lines = icarus.run(icarus.ROOT, icarus.ROOT / "tests" / "rtl" / "unit_bench.sv", "unit_bench")
        counts, failed, notes = figures(lines)
    except icarus.BenchError as error:
        print(f"unit bench failed: {error}", file=sys.stderr)
        return 1
    for line in notes:
        print(f"note {line}", file=sys.stderr)
    for line in failed:
        print(f"FAIL {line}", file=sys.stderr)
    print(f"failures = {counts['failures']}")
    print(f"unreachable_cases = {counts['unreachable_cases']}")
    return 1 if counts["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
