#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py  Extracted netlist with parallel fingers merged
# ---------------------------------------------------------------------------
"""python3 tools/merge_fingers.py IN OUT

Magic extracts every finger of a multi-finger device as a device of its own,
which nearly doubles the amplifier's share of each time step. This writes the
same netlist with the fingers of each device merged back into one instance
with nf set, and with dummies whose four terminals share one net left out.
Every capacitor and every other line is copied as it is.
"""
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
AREAS = ("ad", "as", "pd", "ps")


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def parse_mos(line):
    """Nets, model and parameters of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or "fet" not in words[5]:
        return None
    params = {}
    for word in words[6:]:
        name, _, value = word.partition("=")
        params[name.lower()] = number(value)
    return {"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4],
            "model": words[5], "params": params}


def merge(lines):
    """Lines with parallel fingers merged and shorted dummies dropped."""
    groups, order, out = {}, [], []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            out.append(("line", line))
            continue
        if device["d"] == device["g"] == device["s"] == device["b"]:
            continue
        params = device["params"]
        for key in ("w", "l"):
            if key not in params:
                raise ValueError(f"{device['name']} has no {key}")
        key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
               round(params["l"], 6), round(params["w"] / params.get("nf", 1), 6))
        if key not in groups:
            groups[key] = []
            out.append(("group", key))
        groups[key].append(device)

    result = []
    for kind, item in out:
        if kind == "line":
            result.append(item)
            continue
        devices = groups[item]
        first = devices[0]
        total = {name: 0.0 for name in AREAS}
        fingers, width = 0, 0.0
        for device in devices:
            params = device["params"]
            swapped = device["d"] != first["d"]
            for name in AREAS:
                source = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swapped else name
                total[name] += params.get(source, 0.0)
            fingers += int(round(params.get("nf", 1)))
            width += params["w"]
        areas = " ".join(f"{name}={total[name]:.6g}" for name in AREAS)
        result.append(f"{first['name']} {first['d']} {first['g']} {first['s']} {first['b']} {first['model']} "
                      f"{areas} w={width:.6g} l={first['params']['l']:.6g} nf={fingers}")
    return result


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.splitlines()[0])
    lines = open(argv[1]).read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers.py: {argv[1]} holds no subcircuit")
    merged = merge(lines)
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if parse_mos(line))
    after = sum(1 for line in merged if parse_mos(line))
    print(f"merge_fingers: {before} MOS lines to {after}")


if __name__ == "__main__":
    main(sys.argv)
