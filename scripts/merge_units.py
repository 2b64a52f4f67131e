"""Merge the parallel fingers and units of an extracted block into nf devices, for the whole-circuit benches."""

import argparse
import collections
import re
import sys

DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)=(\S+)")
AREAS = ("ad", "as", "pd", "ps")

# The kit's pfet_01v8 bins end below 33.6 um at L 5.5 um, so the 80 base
# units become devices of 32, 32 and 16 units, as in the schematic.
MOST_FINGERS = 32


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

    chunks = []
    for key, members in groups.items():
        for start in range(0, len(members), MOST_FINGERS):
            chunks.append((key, members[start:start + MOST_FINGERS]))

    merged = []
    for number, ((model, gate, bulk, ends, width, length), members) in enumerate(chunks):
        first, second = ends
        totals = dict.fromkeys(AREAS, 0.0)
        # Each finger's drain and source areas follow the net they sit on.
        for device in members:
            on_first = device["drain"] == first
            totals["ad"] += device["values"].get("ad" if on_first else "as", 0.0)
            totals["pd"] += device["values"].get("pd" if on_first else "ps", 0.0)
            totals["as"] += device["values"].get("as" if on_first else "ad", 0.0)
            totals["ps"] += device["values"].get("ps" if on_first else "pd", 0.0)
        fingers = len(members)
        merged.append(f"X{number} {first} {gate} {second} {bulk} {model} W={width * fingers:.6g} L={length:.6g} "
                      f"nf={fingers} ad={totals['ad']:.6g} as={totals['as']:.6g} "
                      f"pd={totals['pd']:.6g} ps={totals['ps']:.6g}")
    if first_device is None:
        return kept, 0, 0, 0
    return kept[:first_device] + merged + kept[first_device:], devices, len(chunks), dummies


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
