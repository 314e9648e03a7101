#!/usr/bin/env python3
"""Joins the fingers of each transistor in an extracted netlist into one device with nf.

Magic writes every gate finger as its own device. Fingers that share gate, bulk,
model, length and the same pair of diffusion nets are one transistor: their
widths, areas and perimeters add, and nf counts them. Every capacitor and every
other line is kept as it is.
"""
import re
import sys

PARAMETER = re.compile(r"(\w+)=(\S+)")


def parse(line):
    words = line.split()
    name, drain, gate, source, bulk, model = words[:6]
    values = dict(PARAMETER.findall(" ".join(words[6:])))
    return name, drain, gate, source, bulk, model, values


def number(text):
    return float(text)


def merge(lines):
    merged = []
    groups = {}
    order = []
    for line in lines:
        if not line.startswith("X") or "sky130_fd_pr__" not in line or "fet" not in line:
            merged.append(line)
            continue
        name, drain, gate, source, bulk, model, values = parse(line)
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in values:
                raise ValueError(f"{name}: no {key}")
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model, values["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": ends[0], "source": ends[1], "nf": 0,
                           "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            merged.append(key)
        group = groups[key]
        flip = drain != ends[0]
        group["nf"] += int(values.get("nf", "1")) * int(values.get("m", "1"))
        scale = int(values.get("m", "1"))
        group["w"] += number(values["w"]) * scale
        group["ad"] += number(values["as" if flip else "ad"]) * scale
        group["as"] += number(values["ad" if flip else "as"]) * scale
        group["pd"] += number(values["ps" if flip else "pd"]) * scale
        group["ps"] += number(values["pd" if flip else "ps"]) * scale
    text = []
    for item in merged:
        if isinstance(item, tuple):
            group = groups[item]
            ends, gate, bulk, model, length = item
            text.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                        f"w={group['w']:.6g} l={length} nf={group['nf']} ad={group['ad']:.6g} "
                        f"as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}\n")
        else:
            text.append(item)
    return text


def main():
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.readlines()
    with open(target, "w") as handle:
        handle.writelines(merge(lines))


if __name__ == "__main__":
    main()
