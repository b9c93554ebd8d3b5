# ---------------------------------------------------------------------------
# test_loop_netlist.py  Loop bench against the top cell it restates
# ---------------------------------------------------------------------------
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")

# The loop bench opens the macro at the amplifier outputs, so the amplifier
# drives aop and aon there, and its trim pins are tied low.
OPENED = {"outp": "aop", "outn": "aon"}
TRIM_PINS = ("trim4", "trim3", "trim2", "trim1", "trim0", "half1", "half0")


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def top_cell(text):
    """Instances and wire loads of the top cell, by name."""
    body, inside = {}, False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "ocavo_drive":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            body[words[0].lower()] = words[1:]
    return body


def bench(text):
    return {line.split()[0].lower(): line.split()[1:] for line in logical_lines(text)
            if re.match(r"^[xc]", line, re.IGNORECASE)}


# the model's block run drives the trim pins that its operating points use
BLOCK_TRIMS = dict(zip(TRIM_PINS, ("t4", "t3", "zero", "zero", "zero", "h1", "h0")))


def expected_in_bench(name, words, trims=None):
    """A top-cell line as the loop bench must restate it."""
    nets = ["0" if word == "vss" else word for word in words]
    if name == "xamp":
        nets = [OPENED.get(word, word) if index in (2, 3) else word for index, word in enumerate(nets)]
        nets = [(trims or {}).get(word, "trimlo") if word in TRIM_PINS else word for word in nets]
    return nets


def compare(top_text, bench_text, trims=None):
    top, loop = top_cell(top_text), bench(bench_text)
    if not top:
        raise ValueError("no ocavo_drive subcircuit found")
    problems = []
    for name, words in top.items():
        if name not in loop:
            problems.append(f"{name} missing from the loop bench")
        elif loop[name] != expected_in_bench(name, words, trims):
            problems.append(f"{name}: top cell {' '.join(words)}, loop bench {' '.join(loop[name])}")
    return problems


def test_loop_bench_restates_the_top_cell():
    top = open(os.path.join(ROOT, "cells", "ocavo_drive.spice")).read()
    loop = open(os.path.join(ROOT, "benches", "loop.sp")).read()
    assert compare(top, loop) == []


def test_model_block_run_restates_the_top_cell():
    top = open(os.path.join(ROOT, "cells", "ocavo_drive.spice")).read()
    blocks = open(os.path.join(ROOT, "model", "blocks.sp")).read()
    assert compare(top, blocks, BLOCK_TRIMS) == []
    assert compare(top, blocks)


TOP = """.subckt ocavo_drive inp inn vcm en chop track reset trim4 trim3 trim2 trim1 trim0 half1 half0
+ dacp dacn cmpp cmpn vdd vss
xamp     sp sn outp outn cmc ibamp ibtrim en trim4 trim3 trim2 trim1 trim0 half1 half0 vdd vss amplifier
cwsp     sp   vss 15f   $ wire estimate
.ends ocavo_drive
"""
LOOP = """* loop
xamp     sp sn aop aon cmc ibamp ibtrim en trimlo trimlo trimlo trimlo trimlo trimlo trimlo vdd 0 amplifier
cwsp     sp   0 15f
"""


def test_a_matching_pair_passes():
    assert compare(TOP, LOOP) == []


def test_a_changed_wire_load_is_found():
    assert compare(TOP, LOOP.replace("15f", "25f"))


def test_outputs_not_opened_are_found():
    assert compare(TOP, LOOP.replace("aop aon", "outp outn"))


def test_a_missing_instance_is_found():
    assert compare(TOP, LOOP.replace("cwsp     sp   0 15f\n", ""))


def test_a_missing_top_cell_fails():
    with pytest.raises(ValueError):
        compare("* nothing\n", LOOP)
