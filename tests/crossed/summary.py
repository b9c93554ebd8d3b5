#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# summary.py  Crossed-corner results against their limits
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys
import tomllib

# block limits, as kind and bound
BLOCK_LIMITS = {
    "bias_tb.ramp_err_pct":            ("max", 1.0),
    "bias_tb.wake_ns":                 ("max", 500),
    "bias_tb.off_na":                  ("max", 2000),
    "bias_temp.drift_max_pct":         ("max", 3.0),
    "chopper_timing.bbm_gap_min_ns":   ("min", 0.0),
    "sampler_tran.sample_gap_ns":      ("min", 0.0),
    "sampler_tran.reset_track_gap_ns": ("min", 0.0),
    "sampler_ron.ron_track_max_ohm":   ("max", 60),
    "headroom.tail_margin_mv":         ("min", 100),
}

SIGNOFF_LINE = re.compile(r"^(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)$")
BLOCK_LINE = re.compile(r"^(\w+)\s+(\w+)\s+=\s+(\S+)$")
ERROR_LINE = re.compile(r"^! |simulation error|^Error|Traceback", re.M)


class ResultError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ResultError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ResultError(f"{where}: {text}")
    return value


# ----------------------------------------------------------------------------
# Result files
# ----------------------------------------------------------------------------

def parse(text, corner):
    """Figures of one run, from a block runner's or signoff sim's output."""
    if ERROR_LINE.search(text):
        raise ResultError("the run reported an error")
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = SIGNOFF_LINE.match(line)
        if match and match.group(2) == corner:
            for pair in match.group(3).split(", "):
                name, value = pair.split("=", 1)
                figures[name] = number(value, name)
            continue
        match = BLOCK_LINE.match(line)
        if match and match.group(1) == corner:
            figures[match.group(2)] = number(match.group(3), match.group(2))
    if not figures:
        raise ResultError(f"no figure for {corner}")
    return figures


def locked_limits(path):
    """Rows of the limits file that hold at every corner, by figure."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    limits = {}
    for row in rows:
        if row.get("stretch") or row.get("corners") or row.get("samples"):
            continue
        for kind in ("min", "max"):
            if kind in row:
                limits[row["figure"]] = (kind, row[kind])
    return limits


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def meets(value, limit):
    kind, bound = limit
    if kind == "min":
        return value >= bound
    # a figure under a positive max only by being negative is read as broken
    return value <= bound and not (bound > 0 and value < 0)


def worse(kind, first, second):
    """The worse of two values against a limit of this kind."""
    return max(first, second) if kind == "max" else min(first, second)


def judge(results, limits):
    """Rows (bench, corner, figure, value, limit, passed) and the worst of each judged figure."""
    rows, worst = [], {}
    for (bench, corner), figures in results.items():
        for figure, value in figures.items():
            key = f"{bench}.{figure}"
            limit = limits.get(key)
            passed = meets(value, limit) if limit else None
            rows.append((bench, corner, figure, value, limit, passed))
            if limit:
                held = worst.get(key)
                if held is None or worse(limit[0], value, held[0]) != held[0]:
                    worst[key] = (value, corner)
    return rows, worst


def load(paths):
    results, errors = {}, []
    for path in map(pathlib.Path, paths):
        bench, corner = path.stem.split(".", 1)
        if not path.exists():
            errors.append(f"{bench} {corner}: no result, see {path}.part")
            continue
        try:
            results[(bench, corner)] = parse(path.read_text(), corner)
        except ResultError as error:
            errors.append(f"{bench} {corner}: {error}, see {path}")
    return results, errors


def limit_text(limit):
    if not limit:
        return ""
    kind, bound = limit
    return f"{'>=' if kind == 'min' else '<='} {bound:g}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("results", nargs="+", help="BENCH.CORNER.txt files")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    limits = {**locked_limits(args.limits), **BLOCK_LIMITS}
    results, errors = load(args.results)
    rows, worst = judge(results, limits)

    lines = [f"{'bench':16s} {'corner':22s} {'figure':26s} {'value':>12s}  {'limit':10s} status"]
    for bench, corner, figure, value, limit, passed in rows:
        status = {None: "", True: "pass", False: "FAIL"}[passed]
        lines.append(f"{bench:16s} {corner:22s} {figure:26s} {value:12.6g}  {limit_text(limit):10s} {status}")
    lines.append("")
    for key, (value, corner) in sorted(worst.items()):
        lines.append(f"worst {key:40s} {value:12.6g} at {corner}  ({limit_text(limits[key])})")
    lines.extend(f"ERROR {error}" for error in errors)
    failures = sum(1 for row in rows if row[5] is False)
    lines.append(f"{failures} figures over their limits, {len(errors)} runs without figures")

    pathlib.Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[-(len(worst) + len(errors) + 2):]))
    return 1 if failures or errors else 0


if __name__ == "__main__":
    sys.exit(main())
