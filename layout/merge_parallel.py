#!/usr/bin/env python3
# =============================================================================
# merge_parallel.py  parallel units of an extracted netlist as one device
# =============================================================================
"""Merge MOS units that share every terminal, and drop shorted dummies.

Magic extracts every drawn unit as a device of its own, and ngspice evaluates
each of them at every iteration. Units with the same model, gate, bulk,
length and the same pair of source and drain nets are written as one device
of their summed width with one finger a unit (ng), which is how the schematic
writes them. Junction areas and perimeters add. A unit whose terminals all
sit on one net carries no current and is dropped.
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unreadable parameter {field!r} in {name}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{name} has no {key}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "parameters": parameters}


def merge(lines):
    """Merged netlist lines, and the count of (units merged, dummies dropped)."""
    groups = {}
    order = []
    output = []
    dropped = 0
    for line in lines:
        device = parse_device(line) if line[:1] in "Xx" else None
        if device is None:
            output.append(line)
            continue
        nets = {device["drain"], device["gate"], device["source"], device["bulk"]}
        if len(nets) == 1:
            dropped += 1
            continue
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["gate"], device["bulk"], value(device["parameters"]["l"]), ends)
        if key not in groups:
            groups[key] = []
            order.append(key)
            output.append(key)
        groups[key].append(device)

    merged_units = 0
    result = []
    for item in output:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        units = groups[item]
        first = units[0]
        totals = dict.fromkeys(SUMMED, 0.0)
        fingers = 0
        for unit in units:
            swapped = unit["drain"] != first["drain"]
            parameters = unit["parameters"]
            for key in SUMMED:
                source_key = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if swapped else key
                totals[key] += value(parameters.get(source_key, "0"))
            fingers += int(float(parameters.get("ng", "1")))
        merged_units += len(units) - 1
        fields = [first["name"], first["drain"], first["gate"], first["source"], first["bulk"], first["model"]]
        fields += [f"{key}={totals[key]:.6g}" for key in SUMMED]
        fields += [f"l={first['parameters']['l']}", f"ng={fingers}"]
        fields += [f"{key}={text}" for key, text in first["parameters"].items()
                   if key not in SUMMED and key not in ("l", "ng")]
        result.append(" ".join(fields))
    return result, merged_units, dropped


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source}: no subcircuit")
    if any(line.startswith("+") for line in lines):
        raise NetlistError(f"{source}: continuation lines are not read")
    result, merged_units, dropped = merge(lines)
    with open(target, "w") as handle:
        handle.write(f"* merged from {source} by layout/merge_parallel.py\n")
        handle.write("\n".join(result) + "\n")
    print(f"{source}: {merged_units} units merged, {dropped} dummies dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED MERGED")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_parallel: {error}")
