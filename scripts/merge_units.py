"""Merge the parallel fingers and units of an extracted block into one multiplied device a group, for the whole-circuit benches."""

import argparse
import collections
import re
import sys

DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)=(\S+)")
AREAS = ("ad", "as", "pd", "ps")

# A group keeps its own finger's width and takes the kit's mult with ngspice's
# m. The kit's corner shift of the threshold follows the instance's width, so
# an nf device of the group's total width sits 2 to 4% away from the drawn
# units at ss and ff, while m with mult carries the units' own current and
# mult scales the mismatch draw to the group's area.


class MergeError(Exception):
    pass


def parse_device(line):
    found = DEVICE.match(line)
    if not found:
        return None
    name, drain, gate, source, bulk, model, rest = found.groups()
    values = {key.lower(): value for key, value in PARAMETER.findall(rest)}
    leftover = PARAMETER.sub("", rest).strip()
    if leftover or not {"w", "l"} <= values.keys():
        raise MergeError(f"unexpected device line: {line}")
    if "nf" in values or "m" in values or "mult" in values:
        raise MergeError(f"device is already merged: {line}")
    numbers = {key: float(value) for key, value in values.items()}
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "values": numbers}


def merge(lines):
    """Return the merged lines and the counts of devices read, written and dropped as dummies."""
    groups = collections.OrderedDict()
    kept, first_device, devices, dummies = [], None, 0, 0
    for line in lines:
        device = parse_device(line)
        if device is None:
            kept.append(line)
            continue
        devices += 1
        if first_device is None:
            first_device = len(kept)
        # A device with every terminal on one net carries no current: a dummy.
        if len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1:
            dummies += 1
            continue
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["gate"], device["bulk"], ends,
               device["values"]["w"], device["values"]["l"])
        groups.setdefault(key, []).append(device)

    merged = []
    for number, ((model, gate, bulk, ends, width, length), members) in enumerate(groups.items()):
        first, second = ends
        totals = dict.fromkeys(AREAS, 0.0)
        # Each finger's drain and source areas follow the net they sit on.
        for device in members:
            on_first = device["drain"] == first
            totals["ad"] += device["values"].get("ad" if on_first else "as", 0.0)
            totals["pd"] += device["values"].get("pd" if on_first else "ps", 0.0)
            totals["as"] += device["values"].get("as" if on_first else "ad", 0.0)
            totals["ps"] += device["values"].get("ps" if on_first else "pd", 0.0)
        count = len(members)
        areas = " ".join(f"{key}={totals[key] / count:.6g}" for key in AREAS)
        multiple = f" mult={count} m={count}" if count > 1 else ""
        merged.append(f"X{number} {first} {gate} {second} {bulk} {model} W={width:.6g} L={length:.6g} "
                      f"{areas}{multiple}")
    if first_device is None:
        return kept, 0, 0, 0
    return kept[:first_device] + merged + kept[first_device:], devices, len(groups), dummies


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"no subcircuit in {args.extracted}")
        out, devices, groups, dummies = merge(lines)
        if devices == 0:
            raise MergeError(f"no devices in {args.extracted}")
    except (OSError, MergeError) as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 1
    with open(args.merged, "w") as handle:
        handle.write(f"* {args.extracted} with parallel fingers merged by scripts/merge_units.py\n")
        handle.write("\n".join(out) + "\n")
    print(f"{args.merged}: {devices} devices read, {groups} written, {dummies} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
