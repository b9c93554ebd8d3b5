#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# switch_corners.py  Run a block deck at the four corners
# -----------------------------------------------------------------------------

import argparse
import pathlib
import re
import subprocess
import tempfile

import corners

HERE = pathlib.Path(__file__).resolve().parent
CELLS = HERE.parent.parent / "cells"


def corner_deck(text, corner):
    # the parameter files after the .lib call override its nominal resistors
    # and capacitors
    kit = corners.kit()

    def model_call(match):
        return (f".lib {kit}/sky130.lib.spice {corner.process}\n"
                f".include {kit}/continuous/parameters_res_{corner.res}.spice\n"
                f".include {kit}/continuous/parameters_cap_{corner.cap}.spice")
    text = re.sub(r"^\.lib\s+\S+\s+\w+\s*$", model_call, text, count=1, flags=re.M)
    text = re.sub(r"^\.param supply\s*=.*$", f".param supply = {corner.vdd}", text, flags=re.M)
    text = re.sub(r"^\.temp .*$", f".temp {corner.temp}", text, flags=re.M)
    return corners.expand(text).replace("../../cells", str(CELLS))


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s+=\s+([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--config", default=None, help="take the corners from a signoff configuration")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    table = corners.select(",".join(args.corner) if args.corner else None, args.config)

    deck = pathlib.Path(args.deck).resolve()
    workdir = pathlib.Path(args.workdir or tempfile.mkdtemp(prefix="switch_"))
    workdir.mkdir(parents=True, exist_ok=True)
    failed = False

    for name, corner in table.items():
        path = workdir / f"{deck.stem}_{name}.sp"
        path.write_text(corner_deck(deck.read_text(), corner))
        run = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                             capture_output=True, text=True)
        log = run.stdout + run.stderr
        (workdir / f"{path.stem}.log").write_text(log)
        found = figures(log)
        if run.returncode or not found or re.search(r"^Error|Timestep too small|aborted|meas.* failed", log,
                                                    flags=re.M | re.I):
            failed = True
            print(f"{name}: simulation error, see {workdir / path.stem}.log")
        for key, value in found.items():
            print(f"{name:14s} {key:24s} = {value:.6g}")

    raise SystemExit(1 if failed else 0)


if __name__ == "__main__":
    main()
