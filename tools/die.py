#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# die.py  One bench on one mismatch instance, outside sign-off
# ---------------------------------------------------------------------------
"""python3 tools/die.py BENCH --die mcN [--temp 27] [--vdd 1.8]

Builds the bench deck on the typical corner with mismatch seed N, in the
same order of cells as the sign-off decks, runs ngspice in build/die/ and
prints the bench's figures.
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CELLS = ["bias", "chopper", "amplifier", "cmfb", "sampler"]


def expand(path):
    """The deck's text with its project includes written out."""
    lines = []
    for line in open(path):
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if match:
            lines.append(expand(os.path.join(ROOT, match.group(1))))
        else:
            lines.append(line.replace("$ROOT", ROOT))
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--die", required=True, help="mismatch instance, mcN")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()
    match = re.fullmatch(r"mc(\d+)", args.die)
    if not match or int(match.group(1)) < 1:
        sys.exit(f"die.py: a die is named mcN with N from 1, not {args.die}")
    seed = int(match.group(1))

    folder = os.path.join(ROOT, "build", "die", args.die, args.bench)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        for cell in CELLS:
            handle.write(open(os.path.join(ROOT, "cells", f"{cell}.spice")).read())
    body = expand(os.path.join(ROOT, "benches", f"{args.bench}.sp"))
    title, rest = body.split("\n", 1)
    header = (f"{title}\n.lib {KIT} tt_mm\n.option seed={seed}\n.temp {args.temp:g}\n"
              f".param vdd={args.vdd:g}\n.include cells.spice\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(header + rest)

    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = open(os.path.join(folder, "run.log")).read()
    if result.returncode != 0 or re.search(r"^\s*error", log_text, re.IGNORECASE | re.MULTILINE):
        sys.exit(f"die.py: ngspice failed, see {folder}/run.log")
    for line in log_text.splitlines():
        if re.match(r"^\w+ = [-+0-9.eE]+$", line.strip()):
            print(line.strip())
    environment = dict(os.environ, SIGNOFF_VDD=str(args.vdd))
    post = subprocess.run([sys.executable, "-m", "ocavo.post", args.bench, folder], cwd=ROOT, env=environment)
    sys.exit(post.returncode)


if __name__ == "__main__":
    main()
