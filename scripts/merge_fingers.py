#!/usr/bin/env python3
"""Folds the parallel fingers of each MOS device in a Magic extraction back into one device
with nf fingers, so that a transient evaluates each device once, and writes the extracted
capacitors in a fixed order."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
AREAS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def parse_device(line, number):
    fields = line.split()
    if len(fields) < 6 or not MOS.match(fields[5]):
        return None
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        key, sep, value = field.partition("=")
        if not sep:
            raise MergeError(f"line {number}: cannot read {field!r} in {line.strip()!r}")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"line {number}: {key} is not a number in {line.strip()!r}")
    unknown = sorted(set(params) - {"w", "l", "m", "nf", *AREAS})
    if unknown:
        raise MergeError(f"line {number}: {', '.join(unknown)} would be lost in {line.strip()!r}")
    missing = [key for key in ("w", "l") + AREAS if key not in params]
    if missing:
        raise MergeError(f"line {number}: no {', '.join(missing)} in {line.strip()!r}")
    if params.get("m", 1) != 1 or params.get("nf", 1) != 1:
        raise MergeError(f"line {number}: already multiplied or fingered: {line.strip()!r}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            "params": params}


def parse_capacitor(line, number):
    text, _, comment = line.partition("$")
    fields = text.split()
    if len(fields) != 4:
        raise MergeError(f"line {number}: cannot read the capacitor {line.strip()!r}")
    first, second = sorted(fields[1:3])
    tail = f" ${comment.rstrip()}" if comment.strip() else ""
    return first, second, fields[3] + tail


def order_capacitors(lines):
    """Magic numbers its capacitors in a different order on every run, so they are sorted by
    their nodes and numbered again, in place of the first one."""
    capacitors = []
    out = []
    place = None
    for number, line in enumerate(lines, 1):
        if line[:1] in "cC":
            if place is None:
                place = len(out)
            capacitors.append(parse_capacitor(line, number))
        else:
            out.append(line)
    if place is None:
        return out
    capacitors.sort()
    numbered = [f"C{index} {first} {second} {value}\n"
                for index, (first, second, value) in enumerate(capacitors)]
    return out[:place] + numbered + out[place:]


def merge(lines):
    """Returns the netlist with parallel fingers folded, and the device counts before and after."""
    groups = {}
    order = []
    for number, line in enumerate(lines, 1):
        device = parse_device(line, number) if line[:1] in "xX" else None
        if device is None:
            order.append(line)
            continue
        params = device["params"]
        # drain and source swap from finger to finger, so the pair is unordered
        key = (device["model"], device["gate"], device["bulk"], frozenset((device["drain"], device["source"])),
               params["w"], params["l"])
        if key not in groups:
            groups[key] = {"first": device, "fingers": 0, "area": {}, "perimeter": {}}
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        for node, area, perimeter in ((device["drain"], "ad", "pd"), (device["source"], "as", "ps")):
            group["area"][node] = group["area"].get(node, 0.0) + params[area]
            group["perimeter"][node] = group["perimeter"].get(node, 0.0) + params[perimeter]

    out = []
    for entry in order:
        if isinstance(entry, str):
            out.append(entry)
            continue
        group = groups[entry]
        first = group["first"]
        drain, source = first["drain"], first["source"]
        fingers = group["fingers"]
        width = first["params"]["w"] * fingers
        if drain == source:
            # a device with drain tied to source: every finger's areas sit on the one node
            area_d = area_s = group["area"][drain] / 2
            perim_d = perim_s = group["perimeter"][drain] / 2
        else:
            area_d, area_s = group["area"][drain], group["area"][source]
            perim_d, perim_s = group["perimeter"][drain], group["perimeter"][source]
        out.append(f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']} "
                   f"ad={area_d:.6g} pd={perim_d:.6g} as={area_s:.6g} ps={perim_s:.6g} "
                   f"w={width:.6g} l={first['params']['l']:.6g} nf={fingers}\n")
    before = sum(group["fingers"] for group in groups.values())
    return order_capacitors(out), before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        if any(line.startswith("+") for line in lines):
            raise MergeError(f"{args.netlist}: continuation lines are not read")
        merged, before, after = merge(lines)
        if not before:
            raise MergeError(f"{args.netlist}: no MOS device")
    except (OSError, MergeError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(f"* generated by scripts/merge_fingers.py from {Path(args.netlist).name}\n")
        handle.writelines(merged)
    print(f"{args.netlist}: {before} MOS fingers in {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
