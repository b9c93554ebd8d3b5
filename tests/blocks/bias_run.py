#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias_run.py  Run the bias block decks at the corners
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import resource
import subprocess
import sys

import corners

HERE = pathlib.Path(__file__).resolve().parent
CELL = HERE.parent.parent / "cells" / "bias.spice"

# printed figures end in a unit
UNITS = r"_(ua|na|ns|us|pct)$"

# settling measures are preset to 0 and may find no crossing
PRESET = r"meas tran (up|rp)_(hi|lo)_[act] .* failed"


def prepare(deck, name, corner, folder):
    process, temp, vsup, res, cap = corner
    kit = corners.kit()
    text = (HERE / deck).read_text()
    lib = (f".lib {kit}/sky130.lib.spice {process}\n"
           f".include {kit}/continuous/parameters_res_{res}.spice\n"
           f".include {kit}/continuous/parameters_cap_{cap}.spice")
    text = re.sub(r"^\.lib .*$", lambda m: lib, text, count=1, flags=re.M)
    text = re.sub(r"^\.include .*bias\.spice$", f".include {CELL}", text, flags=re.M)
    text = re.sub(r"^\.param vsup\s*=.*$", f".param vsup = {vsup}", text, flags=re.M)
    text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    path = folder / f"{pathlib.Path(deck).stem}_{name}.sp"
    path.write_text(text)
    return path


def run(path):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (path.with_suffix(".log")).write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match and re.search(UNITS, match.group(1)):
            figures[match.group(1)] = match.group(2)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"failed|singular|timestep too small|no convergence", line, re.I)
              and not re.search(PRESET, line)]
    if result.returncode:
        failed.append(f"ngspice exited with {result.returncode}")
    if not figures:
        failed.append("the deck printed no figure")
    return figures, cpu, failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("decks", nargs="+")
    parser.add_argument("--corners", default=None)
    parser.add_argument("--config", default=None, help="take the corners from a signoff configuration")
    parser.add_argument("--folder", default="/tmp/bias/run")
    args = parser.parse_args()
    table = corners.select(args.corners, args.config)
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    status = 0
    for deck in args.decks:
        for name, corner in table.items():
            figures, cpu, failed = run(prepare(deck, name, corner, folder))
            print(f"# {deck} {name} cpu_s = {cpu:.1f}")
            for figure, value in figures.items():
                print(f"{name:14s} {figure:24s} = {value}")
            for line in failed:
                print(f"! {line}")
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
