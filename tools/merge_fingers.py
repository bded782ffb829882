#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each, with m."""

import argparse
import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnum])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    suffix = (match.group(2) or "").lower()
    scale = 1e6 if suffix == "meg" else UNITS[suffix]
    return float(match.group(1)) * scale


def logical_lines(lines):
    """SPICE lines with their + continuations joined."""
    joined = []
    for line in lines:
        text = line.rstrip("\n")
        if text.startswith("+"):
            if not joined:
                raise NetlistError("continuation before any line")
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text)
    return joined


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS:
        return None
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{name}: parameter without a value: {field}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{name}: no {key}")
    if "m" in params and value(params["m"]) != 1:
        raise NetlistError(f"{name}: m= is not merged")
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    """Netlist lines with every set of parallel equal fingers written as one device."""
    groups = {}
    order = []
    out = []
    for line in logical_lines(lines):
        device = parse_mos(line) if line[:1] in "xX" else None
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = device
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model, value(params["w"]), value(params["l"]))
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, "area": {}, "perimeter": {}, "extra": {}}
            order.append(key)
            out.append(key)
        group = groups[key]
        fingers = int(round(value(params.get("ng", "1"))))
        group["fingers"] += fingers
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][node] = group["area"].get(node, 0.0) + value(params.get(area, "0"))
            group["perimeter"][node] = group["perimeter"].get(node, 0.0) + value(params.get(perimeter, "0"))
        for extra, text in params.items():
            if extra not in ("w", "l", "ng", "ad", "as", "pd", "ps", "m"):
                group["extra"].setdefault(extra, text)
    result = []
    for item in out:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        (first, second), gate, bulk, model, width, length = item
        group = groups[item]
        count = group["fingers"]
        # m, not ng: the kit takes ng as fingers of one total width, while the
        # extraction check multiplies by m alone. Junction values are per copy.
        words = [group["name"], first, gate, second, bulk, model,
                 f"w={width:.6g}", f"l={length:.6g}", f"m={count}",
                 f"ad={group['area'].get(first, 0.0) / count:.6g}",
                 f"pd={group['perimeter'].get(first, 0.0) / count:.6g}",
                 f"as={group['area'].get(second, 0.0) / count:.6g}",
                 f"ps={group['perimeter'].get(second, 0.0) / count:.6g}"]
        words += [f"{key}={text}" for key, text in group["extra"].items()]
        result.append(" ".join(words))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{args.netlist}: no .subckt")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write("* written by tools/merge_fingers.py from " + args.netlist + "\n")
        handle.write("\n".join(merged) + "\n")
    devices = sum(1 for line in merged if line[:1] in "xX" and any(f" {model} " in line for model in MOS))
    print(f"merge_fingers: {devices} MOS devices written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
