import pathlib
import re
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class BenchError(Exception):
    pass


def sources(root):
    rtl = sorted((pathlib.Path(root) / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError(f"no RTL under {root}/rtl")
    return rtl


def run(root, bench, top):
    """Build the RTL of root with one bench in Icarus, run it, and return its lines."""
    bench = pathlib.Path(bench)
    if not bench.is_file():
        raise BenchError(f"missing bench {bench}")
    with tempfile.TemporaryDirectory(prefix="bervane-icarus-") as folder:
        image = pathlib.Path(folder) / "bench.vvp"
        command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
        command += [str(path) for path in sources(root)] + [str(bench)]
        try:
            built = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError as error:
            raise BenchError(f"iverilog is missing: {error}") from error
        if built.returncode != 0:
            raise BenchError(f"build failed:\n{built.stdout}{built.stderr}")
        try:
            ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
        except FileNotFoundError as error:
            raise BenchError(f"vvp is missing: {error}") from error
    if ran.returncode != 0:
        raise BenchError(f"simulation ended with code {ran.returncode}:\n{ran.stdout}{ran.stderr}")
    return ran.stdout.splitlines()


def parse(lines, patterns):
    """Match every line to one of the patterns; return (name, match) pairs, in order.

    The bench must end with its own 'end' line followed by Icarus's $finish line.
    """
    records = []
    for line in lines:
        if line == "end":
            continue
        for name, pattern in patterns.items():
            match = pattern.fullmatch(line)
            if match:
                records.append((name, match))
                break
        else:
            if not FINISH.match(line):
                raise BenchError(f"unparsed line: {line!r}")
    if lines.count("end") != 1 or len(lines) < 2 or lines[-2] != "end" or not FINISH.match(lines[-1]):
        raise BenchError("the bench did not reach its end")
    return records
