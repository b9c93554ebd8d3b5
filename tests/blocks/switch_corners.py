#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# switch_corners.py  Run a block deck at the four corners
# -----------------------------------------------------------------------------

import argparse
import pathlib
import re
import subprocess
import tempfile

# process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt_27C_1v80":  ("tt", 1.80, 27,  "nom"),
    "ss_m40C_1v71": ("ss", 1.71, -40, "high"),
    "ss_85C_1v71":  ("ss", 1.71, 85,  "high"),
    "ff_85C_1v89":  ("ff", 1.89, 85,  "low"),
}

HERE = pathlib.Path(__file__).resolve().parent
CELLS = HERE.parent.parent / "cells"


def corner_deck(text, process, supply, temp, rescap):
    # the parameter files after the .lib call override its nominal resistors
    # and capacitors
    def model_call(match):
        kit = pathlib.Path(match.group(2)).parent / "continuous"
        return (f"{match.group(1)}{process}\n"
                f".include {kit}/parameters_res_{rescap}.spice\n"
                f".include {kit}/parameters_cap_{rescap}.spice")
    text = re.sub(r"^(\.lib\s+(\S+)\s+)\w+\s*$", model_call, text, count=1, flags=re.M)
    text = re.sub(r"^\.param supply\s*=.*$", f".param supply = {supply}", text, flags=re.M)
    text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    return text.replace("../../cells", str(CELLS))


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
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()

    deck = pathlib.Path(args.deck).resolve()
    workdir = pathlib.Path(args.workdir or tempfile.mkdtemp(prefix="switch_"))
    workdir.mkdir(parents=True, exist_ok=True)
    failed = False

    for name in args.corner or CORNERS:
        process, supply, temp, rescap = CORNERS[name]
        path = workdir / f"{deck.stem}_{name}.sp"
        path.write_text(corner_deck(deck.read_text(), process, supply, temp, rescap))
        run = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                             capture_output=True, text=True)
        log = run.stdout + run.stderr
        (workdir / f"{path.stem}.log").write_text(log)
        if run.returncode or re.search(r"^Error|Timestep too small|aborted", log, flags=re.M):
            failed = True
            print(f"{name}: simulation error, see {workdir / path.stem}.log")
        for key, value in figures(log).items():
            print(f"{name:14s} {key:24s} = {value:.6g}")

    raise SystemExit(1 if failed else 0)


if __name__ == "__main__":
    main()
