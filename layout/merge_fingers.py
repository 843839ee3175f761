#!/usr/bin/env python3
"""Merge the extracted fingers of each transistor"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

# Junction area and perimeter of each terminal, summed by node since fingers alternate drain and source
TERMINALS = {"drain": ("ad", "pd"), "source": ("as", "ps")}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """Join transistors of one model, length, gate, bulk and channel into one device with ng fingers.

    Magic writes each finger of a multi-finger device as its own transistor. ngspice then
    evaluates each one, which costs the whole-circuit runs time for no change in the circuit.
    """
    out, devices = [], OrderedDict()
    for line in lines:
        fields = line.split()
        if not (fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[5].startswith("sg13_")):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = {}
        for item in fields[6:]:
            if "=" not in item:
                raise MergeError(f"{name}: unreadable parameter {item!r}")
            key, text = item.split("=", 1)
            params[key] = text
        if "l" not in params or "w" not in params:
            raise MergeError(f"{name}: no w or l")
        key = (model, params["l"], gate, bulk, frozenset((drain, source)))
        if key not in devices:
            devices[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model,
                            "params": params, "width": 0.0, "junction": {}, "fingers": 0}
            out.append(key)
        device = devices[key]
        device["width"] += value(params["w"])
        for node, names in ((drain, TERMINALS["drain"]), (source, TERMINALS["source"])):
            area, perimeter = device["junction"].get(node, (0.0, 0.0))
            device["junction"][node] = (area + value(params.get(names[0], "0")),
                                        perimeter + value(params.get(names[1], "0")))
        device["fingers"] += int(params.get("ng", "1"))
    text = []
    for entry in out:
        if isinstance(entry, tuple):
            device = devices[entry]
            params = dict(device["params"])
            drain, _, source, _ = device["nodes"]
            params["w"] = f"{device['width']:.6g}"
            for node, (area_key, perimeter_key) in ((drain, TERMINALS["drain"]), (source, TERMINALS["source"])):
                area, perimeter = device["junction"][node]
                params[area_key] = f"{area:.6g}"
                params[perimeter_key] = f"{perimeter:.6g}"
            params["ng"] = str(device["fingers"])
            text.append(" ".join([device["name"], *device["nodes"], device["model"]]
                                 + [f"{k}={v}" for k, v in params.items()]))
        else:
            text.append(entry)
    return text, len(devices)


def main():
    if len(sys.argv) != 3:
        raise MergeError("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        raise MergeError(f"no extracted netlist {source}")
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError(f"{source} holds no subcircuit")
    merged, count = merge(lines)
    before = sum(1 for line in lines if " sg13_hv_" in line or " sg13_lv_" in line)
    target.write_text("\n".join(merged) + "\n")
    print(f"merged {before} extracted transistors into {count}; wrote {target}")


if __name__ == "__main__":
    try:
        main()
    except MergeError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
