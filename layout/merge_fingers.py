#!/usr/bin/env python3
"""Merge the fingers of an extracted netlist back into multi-finger devices."""

import sys
from collections import OrderedDict
from pathlib import Path


class NetlistError(Exception):
    pass


# Magic writes a large perimeter with a unit suffix (ps=3.74818k).
SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    lowered = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * SCALE[suffix]
    return float(lowered)


def parse_params(fields):
    params = OrderedDict()
    for field in fields:
        if "=" not in field:
            raise NetlistError(f"expected name=value, found {field!r}")
        name, value = field.split("=", 1)
        try:
            params[name.lower()] = number(value)
        except ValueError:
            raise NetlistError(f"parameter {name} is not a number: {value!r}")
    return params


def is_mosfet(fields):
    return (len(fields) >= 6 and fields[0][0] in "Xx"
            and "fet" in fields[5].lower() and "=" not in fields[5])


# Magic extracts each finger of a gencell transistor as its own device (about 1,500 in the core),
# which makes a simulation about 20 times slower than the schematic. Fingers with the same gate,
# bulk, model, width and length, and source and drain on the same two nets, become one finger
# with m and mult set to their count. A summed width with nf fingers does not simulate as the
# fingers do, because the kit's threshold shifts take the device's whole width. The kit divides
# a device's mismatch by sqrt(mult), so one draw has the spread of the fingers' mean. Junction
# areas and perimeters are the fingers' mean, with drain and source swapped for a finger
# extracted the other way round, so their sums are kept.
# Every other line, wiring capacitance included, passes unchanged.
def merge(lines):
    """Netlist lines with parallel fingers merged, in the order of first appearance."""
    groups = OrderedDict()
    out = []

    # group the fingers
    for line in lines:
        fields = line.split()
        if not fields or not is_mosfet(fields):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = parse_params(fields[6:])
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in params:
                raise NetlistError(f"{name} has no {key}")
        for key in ("nf", "m", "mult"):
            if key in params:
                raise NetlistError(f"{name} has {key}, and only single fingers are merged")
        key = (model, gate, bulk, frozenset((drain, source)), round(params["w"], 4),
               round(params["l"], 4))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate,
                           "bulk": bulk, "model": model, "w": params["w"], "l": params["l"],
                           "count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            out.append(key)
        device = groups[key]
        same_way = drain == device["drain"]
        device["count"] += 1
        device["ad"] += params["ad"] if same_way else params["as"]
        device["as"] += params["as"] if same_way else params["ad"]
        device["pd"] += params["pd"] if same_way else params["ps"]
        device["ps"] += params["ps"] if same_way else params["pd"]

    # one line per group
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        d = groups[item]
        count = d["count"]
        merged.append(
            f"{d['name']} {d['drain']} {d['gate']} {d['source']} {d['bulk']} {d['model']} "
            f"w={d['w']:.6g} l={d['l']:.6g} ad={d['ad'] / count:.9g} as={d['as'] / count:.9g} "
            f"pd={d['pd'] / count:.9g} ps={d['ps'] / count:.9g} m={count} mult={count}")
    return merged


def main(argv):
    if len(argv) != 3:
        raise NetlistError("usage: merge_fingers.py EXTRACTED MERGED")
    source = Path(argv[1])
    text = source.read_text()
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        raise NetlistError(f"{source} holds no subcircuit")
    # join continuation lines
    joined = text.replace("\n+", " ").splitlines()
    merged = merge(joined)
    count_before = sum(1 for line in joined if line.split() and is_mosfet(line.split()))
    count_after = sum(1 for line in merged if line.split() and is_mosfet(line.split()))
    header = f"* merged by layout/merge_fingers.py from {source.name}: {count_before} fingers, {count_after} devices"
    Path(argv[2]).write_text(header + "\n" + "\n".join(merged) + "\n")
    print(header[2:])


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
