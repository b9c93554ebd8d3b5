#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py  Datasheet and curves from a whole sign-off run
# ---------------------------------------------------------------------------
"""python3 tools/datasheet.py [--root RUN_ROOT] [--out doc/datasheet.rst]"""
import argparse
import glob
import os
import re
import sys
import textwrap

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ocavo import curves, measure, post, sheet  # noqa: E402
from ocavo.measure import MeasureError  # noqa: E402
from ocavo.sheet import SheetError  # noqa: E402

CONFIG = "signoff/ocavo_drive.toml"
TYPICAL = "tt_27C_1v80"
GENERATOR = "tools/datasheet.py"

# top-cell ports, in the order of the subcircuit line
PORTS = [
    ("vdd", "supply", "positive supply"),
    ("vss", "supply", "ground"),
    ("inp", "input", "positive signal input"),
    ("inn", "input", "negative signal input"),
    ("vcm", "input", "common-mode reference of the SAR cell, which also charges the plates during reset"),
    ("en", "input", "high is active, low is power-down"),
    ("chop", "input", "PRBS bit of the sample, high crosses the signal"),
    ("track", "input", "high connects the driver to the sampling capacitors"),
    ("reset", "input", "high takes both plates of each capacitor to vcm"),
    ("trim4", "input", "sign of the offset trim code"),
    ("trim3", "input", "offset trim magnitude, most significant bit"),
    ("trim2", "input", "offset trim magnitude"),
    ("trim1", "input", "offset trim magnitude"),
    ("trim0", "input", "offset trim magnitude, least significant bit (0.5 mV)"),
    ("half1", "input", "0.25 mV search cell on (used by the trim search only)"),
    ("half0", "input", "polarity of the search cell"),
    ("dacp", "inout", "positive DAC-side plate, charged by the driver and switched by the SAR"),
    ("dacn", "inout", "negative DAC-side plate"),
    ("cmpp", "output", "positive comparator-side plate, at vcm during reset and track"),
    ("cmpn", "output", "negative comparator-side plate"),
]


def fail(message):
    sys.exit(f"datasheet.py: {message}")


# ---------------------------------------------------------------------------
# reStructuredText
# ---------------------------------------------------------------------------

def heading(text, rule="="):
    return [text, rule * len(text), ""]


def table(title, header, rows):
    """A simple table with a numbered title, columns aligned."""
    rows = [[str(cell) for cell in row] for row in rows]
    for row in rows:
        if any(cell.strip() == "" for cell in row):
            raise SheetError(f"{title}: a blank cell")
    widths = [max(len(header[k]), *(len(row[k]) for row in rows)) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [title, "", rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def figure(path, caption):
    return [f".. figure:: {path}", "   :width: 90%", ""] + ["   " + text for text in caption] + [""]


def rewrap(lines, width=88):
    """Fill every plain paragraph to width, leaving tables, headings and
    directives as they are."""
    blocks, block = [], []
    for line in lines + [""]:
        if line.strip():
            block.append(line)
            continue
        if block:
            blocks.append(block)
            block = []
        blocks.append([""])
    filled = []
    for block in blocks:
        plain = (block[0].strip() and not block[0].startswith("..")
                 and not any(re.fullmatch(r"\s*[=\-]+(\s+[=\-]+)*\s*", line) for line in block)
                 and not block[0].lstrip().startswith(":"))
        if plain:
            indent = block[0][:len(block[0]) - len(block[0].lstrip())]
            text = " ".join(line.strip() for line in block)
            filled += textwrap.wrap(text, width, initial_indent=indent, subsequent_indent=indent,
                                    break_long_words=False, break_on_hyphens=False)
        else:
            filled += block
    while filled and not filled[-1]:
        filled.pop()
    return filled


def number(value, digits=4):
    if value is None:
        raise SheetError("a figure is missing")
    return f"{value:.{digits}g}"


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------

class Run:
    def __init__(self, root, config):
        self.root = root
        self.config_path = config
        self.name = os.path.splitext(os.path.basename(config))[0]
        self.folder = os.path.join(root, "build", "signoff", self.name)
        self.spec = os.path.join(self.folder, "spec")
        self.flow = os.path.join(root, "build", "flow", "sta")
        self.report = sheet.read_report(os.path.join(self.folder, "report.json"))
        self.date = sheet.run_date(os.path.join(self.folder, "report.json"))
        self.commit = sheet.run_commit(root, self.report)
        self.table = sheet.read_table(os.path.join(self.folder, "spec", "table.md"))
        self.values = sheet.read_values(os.path.join(self.folder, "spec", "values.csv"))
        self.config = sheet.load_config(root, config)
        self.rows = sheet.spec_rows(self.config)
        self.paired = sheet.match_rows(self.table, self.rows)
        self.corners = {corner["name"]: corner for corner in self.config["corner"]}
        self.uncornered = {bench["name"]: bench["no_corners"] for bench in self.config["bench"]
                           if bench.get("no_corners")}
        if TYPICAL not in self.corners:
            raise SheetError(f"the run has no corner {TYPICAL}")
        self.verdict = self.report["verdict"]
        self.command = f"signoff run {config}"

    def label(self):
        return f"commit {self.commit}, {self.date}, ``{self.command}``"

    def row(self, name):
        for row, line in self.paired:
            if row.name == name:
                return row, line
        raise SheetError(f"row {name} is not in the run's table")

    def row_by_figure(self, figure):
        """The row that judges a figure at every corner of the run."""
        found = [(row, line) for row, line in self.paired if row.figure == figure and not row.corners]
        if len(found) != 1:
            raise SheetError(f"{len(found)} rows judge {figure} at every corner, expected one")
        return found[0]

    def row_values(self, name):
        if name not in self.values:
            raise SheetError(f"values.csv has no value of row {name}")
        return self.values[name]

    def value(self, name, where):
        for value in self.row_values(name):
            if value.where == where:
                return value
        raise SheetError(f"values.csv has no value of row {name} at {where}")

    def bench_folder(self, bench, where):
        path = os.path.join(self.spec, bench, where.replace(" sample ", "_sample_"))
        if not os.path.isdir(path):
            raise SheetError(f"no run folder {path}")
        return path

    def vdd(self, where):
        corner = where.split(" sample ")[0]
        if corner not in self.corners:
            raise SheetError(f"{where} is not a corner of the run")
        return float(self.corners[corner]["vdd"])

    def view(self, values, folder=None):
        """The run's label of the values, with the cells that the run folder
        holds as extractions where the label is schematic."""
        label = sheet.view_of(values)
        folder = folder or self.bench_folder(*self.first_folder(values))
        extracted = sheet.extracted_cells(os.path.join(folder, "cells.spice"))
        if label == "schematic" and extracted:
            return f"schematic label, {' and '.join(extracted)} extracted"
        return label

    def first_folder(self, values):
        row = next(row for row in self.rows if row.name == values[0].row)
        return row.figure.split(".")[0], values[0].where

    def note(self, check, pattern):
        for text in self.report["checks"].get(check, {}).get("notes", []):
            if re.search(pattern, text):
                return text
        raise SheetError(f"report.json has no {check} note matching '{pattern}'")


def where_words(where):
    match = re.fullmatch(r"(\S+) sample (\d+)", where)
    if match:
        return f"sample {match.group(2)}, {match.group(1)}"
    return where


# ---------------------------------------------------------------------------
# where a row was judged
# ---------------------------------------------------------------------------

# Trim figures taken at another temperature than their corner's, at the
# corner's process and supply, with the figure printed at each temperature.
TRIM_TEMPERATURES = {
    "trim.offset_m40_mv": {-40: "offset_m40_mv"},
    "trim.offset_85_mv": {85: "offset_85_mv"},
    "trim.d_mv": {27: "d_27_mv", -40: "d_m40_mv", 85: "d_85_mv"},
}
STEP_DRIFT = "trimstep.drift_pct"
FLOW_SLACK = {"flow.setup_slack_ns": "setup", "flow.hold_slack_ns": "hold"}


def by_temperature(folder, figure):
    """A trim figure at each temperature at which its testbench judged it."""
    if figure == STEP_DRIFT:
        labels = ("27",) + post.STEP_TEMPERATURES
        steps = sheet.read_figures(folder, [f"step_{code}_{label}_mv" for code in post.STEP_CODES for label in labels])
        drift = {}
        for label in post.STEP_TEMPERATURES:
            temperature = -float(label[1:]) if label.startswith("m") else float(label)
            drift[temperature] = max(abs(steps[f"step_{code}_{label}_mv"] / steps[f"step_{code}_27_mv"] - 1) * 100
                                     for code in post.STEP_CODES)
        return drift
    names = TRIM_TEMPERATURES[figure]
    printed = sheet.read_figures(folder, list(names.values()))
    return {temperature: printed[name] for temperature, name in names.items()}


def judged_where(run, row, line):
    """Where a row's worst figure was judged: the corner or sample that the
    run files it under, or the condition that its testbench really ran."""
    bench = row.figure.split(".")[0]
    if row.figure in FLOW_SLACK:
        return flow_corner(run, row, line)
    if bench in run.uncornered:
        return "no corner"
    if row.figure not in TRIM_TEMPERATURES and row.figure != STEP_DRIFT:
        return where_words(line.where)

    folder = run.bench_folder(bench, line.where)
    temperature = sheet.worst_temperature(by_temperature(folder, row.figure), line.worst, f"row {row.name}")
    corner = run.corners[line.where.split(" sample ")[0]]
    if temperature != float(corner["temp"]):
        deck = sheet.read_text(os.path.join(folder, "run.sp"))
        if temperature not in sheet.deck_temperatures(deck):
            raise SheetError(f"row {row.name}: the deck in {folder} sets no temperature of {temperature:g} C")
    words = sheet.corner_name(corner["process"], temperature, float(corner["vdd"]))
    sample = re.fullmatch(r"\S+ sample (\d+)", line.where)
    return f"sample {sample.group(1)}, {words}" if sample else words


def flow_corner(run, row, line):
    """The Liberty corner of the flow's worst setup or hold path."""
    reports = [(path, sheet.read_text(path)) for path in sorted(glob.glob(os.path.join(run.flow, "*.log")))]
    corner, slack = sheet.flow_worst_corners(reports)[FLOW_SLACK[row.figure]]
    if line.worst is None or abs(slack - line.worst) > 5e-4:
        raise SheetError(f"row {row.name}: the slack logs in {run.flow} give {slack:.4f} ns, the run {line.worst}")
    return f"{corner} (flow Liberty)"


# ---------------------------------------------------------------------------
# sections
# ---------------------------------------------------------------------------

def description(run):
    lines = heading("1. Description")
    lines += [
        "ocavo-drive is a SKY130 hard macro that drives the 1 pF sampling capacitors of a",
        "10-bit, 10 MS/s SAR cell from a fully differential class-AB amplifier. A random",
        "chopper, driven by a PRBS bit every sample, crosses the input at the amplifier's",
        "summing nodes, and the receiver multiplies each code by the same bit. The",
        "amplifier's offset is not crossed, so it appears as the plain mean of the held",
        "samples, and a signed 5-bit current trim cancels it at production. The macro",
        "powers down between bursts and wakes within 500 ns.",
        "",
        "The signal enters through res_high_po input resistors and a transmission-gate",
        "chopper into the summing nodes of a two-stage Miller-compensated amplifier with a",
        "PMOS input pair, a trim DAC on its first-stage loads and a Monticelli class-AB",
        "output. Equal feedback resistors set a gain of -1. A resistive common-mode loop",
        "holds the outputs at vcm, and a constant-gm bias generator with start-up and",
        "power-down feeds every block. The outputs charge 1 pF cap_mim_m3_1 capacitors",
        "through track switches. While track is high the comparator-side plates (cmpp,",
        "cmpn) sit at vcm, and the sample is taken when track falls. The DAC-side plates",
        "(dacp, dacn) are then switched by the SAR, and the comparator reads cmpp less",
        "cmpn. A controller in SystemVerilog produces chop, track and reset and runs the",
        "production trim. It is not part of the macro's analog cell.",
        "",
        "Every voltage figure is differential. An offset is referred to the macro input.",
        "",
    ]
    return lines


def pins(run):
    path = os.path.join(run.root, "cells", "ocavo_drive.spice")
    text = sheet.read_text(path)
    match = re.search(r"^\.subckt\s+ocavo_drive\s+((?:.*\n\+.*)*.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SheetError(f"{path}: no .subckt ocavo_drive line")
    ports = match.group(1).replace("\n+", " ").split()
    known = {name: (direction, words) for name, direction, words in PORTS}
    unknown = [port for port in ports if port not in known]
    if unknown:
        raise SheetError(f"ports with no description: {', '.join(unknown)}")
    lines = heading("2. Pins")
    lines += ["The top cell is ocavo_drive. Table 1 lists its ports in the order of its subcircuit.", ""]
    lines += table("Table 1. Ports", ["Port", "Direction", "Function"],
                   [[port, *known[port]] for port in ports])
    return lines


def deck_value(text, pattern, what):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise SheetError(f"the settle deck does not give the {what}")
    return match.group(1)


def conditions(run):
    folder = run.bench_folder("settle", TYPICAL)
    deck = sheet.read_text(os.path.join(folder, "run.sp"))
    vcm = float(deck_value(deck, r"^vcm\s+vcm\s+0\s+(\S+)", "vcm source"))
    source = deck_value(deck, r"^rsrcp\s+srcp\s+inp\s+(\S+)", "source resistor")
    high = float(deck_value(deck, r"^vsrcp\s+srcp\s+0\s+(\S+)", "positive source"))
    low = float(deck_value(deck, r"^vsrcn\s+srcn\s+0\s+(\S+)", "negative source"))
    comparator = deck_value(deck, r"^ccmpp\s+cmpp\s+0\s+(\S+)", "comparator load")
    supplies = [float(corner["vdd"]) for corner in run.corners.values()]
    temperatures = [float(corner["temp"]) for corner in run.corners.values()]

    lines = heading("3. Operating conditions")
    lines += [
        "Table 2 gives the conditions under which the characteristics of section 4 hold.",
        "The source and load figures are those that every testbench of the run applies,",
        "read from the settling testbench's deck.",
        "",
    ]
    lines += table("Table 2. Operating conditions", ["Quantity", "Value"], [
        ["Supply vdd", f"{min(supplies):g} to {max(supplies):g} V"],
        ["Ambient temperature", f"{min(temperatures):g} to {max(temperatures):g} C"],
        ["Common-mode reference vcm", f"{vcm:g} V"],
        ["Input common mode", f"{(high + low) / 2:g} V"],
        ["Full-scale input", f"{2 * (high - low):g} V peak-to-peak differential"],
        ["Source impedance", f"{source} ohm a side"],
        ["Sampling capacitors (dacp to cmpp, dacn to cmpn)", "1 pF cap_mim_m3_1 a side"],
        ["Comparator-side load (cmpp, cmpn)", f"{comparator.replace('f', ' fF')} a side"],
        ["Sample rate", "10 MS/s (section 5)"],
        ["Trim conditions", "27 C, 1.8 V"],
    ])
    lines += [
        "Table 3 lists the corners of the run. The slow and fast corners take the",
        "resistor and capacitor corners given with them.",
        "",
    ]
    lines += table("Table 3. Corners", ["Corner", "Transistors", "Supply (V)", "Temperature (C)", "R and C"],
                   [[name, corner["process"], f"{float(corner['vdd']):.2f}", f"{float(corner['temp']):g}",
                     corner.get("res", "typical")] for name, corner in run.corners.items()])
    return lines


# benches whose figures come from something other than the macro's netlists
COMMAND_VIEWS = {
    "model": "model, fitted to the run's transistors",
    "logic": "RTL",
    "flow": "routed controller",
}


def characteristic_rows(run, rows, extracted):
    body = []
    for row, line in rows:
        values = run.values.get(row.name, [])
        if line.worst is None:
            worst = where = spread = "not measured"
            view = "none"
        else:
            worst = number(line.worst)
            where = judged_where(run, row, line) if line.where else "every corner"
            if line.least is None or line.greatest is None:
                raise SheetError(f"row {row.name} has a worst figure but no range")
            spread = f"{number(line.least)} to {number(line.greatest)}"
            if not values:
                raise SheetError(f"row {row.name} has a worst figure but no values")
            view = COMMAND_VIEWS.get(row.figure.split(".")[0]) or sheet.view_of(values)
            if view == "schematic" and extracted:
                view = f"schematic label, {' and '.join(extracted)} extracted"
        body.append([row.about, line.limit or "reported", worst, line.unit or "-", where, spread,
                     line.status, view])
    return body


def characteristics(run):
    specification = [(row, line) for row, line in run.paired if row.source != "project" and not row.stretch]
    stretch = [(row, line) for row, line in run.paired if row.source != "project" and row.stretch]
    project = [(row, line) for row, line in run.paired if row.source == "project"]
    missing = [row.name for row in run.rows if row.name not in {pair[0].name for pair in run.paired}]
    if missing:
        raise SheetError(f"rows of the configuration missing from the table: {', '.join(missing)}")

    extracted = sheet.extracted_cells(os.path.join(run.bench_folder("settle", TYPICAL), "cells.spice"))
    if not extracted:
        raise SheetError("the run simulated no extracted cell")
    schematic = run.note("spec", "no layout extracted").split(":")[0]
    header = ["Parameter", "Limit", "Worst", "Unit", "Where", "Least to greatest", "Status", "View"]
    lines = heading("4. Electrical characteristics")
    lines += [
        f"Every figure in this section comes from the whole sign-off run of {run.label()},",
        f"whose verdict was {run.verdict}. Worst is the figure nearest its limit over every",
        "corner and mismatch sample that the row names, and Where is the corner or sample",
        "that gave it. The trim and trim-step testbenches also run at -40 and 85 C at the",
        "process and supply of their corner, and their rows name that condition in the",
        "pattern of the corners (tt_m40C_1v80). The flow rows name the Liberty corner at which the",
        "flow timed the worst path, and the rows that no analog corner applies to read no",
        "corner. A row whose bench is not built yet is listed as not measured, with its",
        "status.",
        "",
        "The View column gives what each row's values come from. In the run folders",
        f"the {' and '.join(extracted)} netlist is the one extracted from the drawn layout",
        f"by the project, and {schematic} are simulated from their SPICE netlists, as the",
        "run notes. The run labels these figures schematic, and the column gives that",
        "label with the extracted cells beside it. The model's rows come from the",
        "real-number model fitted, at each corner, to transistor runs of the same",
        "netlists, the logic rows from the controller's RTL and the flow rows from the",
        "routed controller.",
        "",
    ]
    lines += heading("4.1 Specification", "-")
    lines += ["Table 4 lists the rows of the specification, which every release must meet.", ""]
    lines += table("Table 4. Rows of the specification", header, characteristic_rows(run, specification, extracted))
    lines += heading("4.2 Reported and stretch rows", "-")
    lines += ["Table 5 lists the rows that the specification reports or sets as a stretch. They",
              "gate nothing.", ""]
    lines += table("Table 5. Reported and stretch rows", header, characteristic_rows(run, stretch, extracted))
    lines += heading("4.3 Project rows and goals", "-")
    lines += ["Table 6 lists the rows that the project adds beside the specification.", ""]
    lines += table("Table 6. Project rows", header, characteristic_rows(run, project, extracted))
    goals = run.report["checks"].get("goals", {}).get("items", [])
    if not goals:
        raise SheetError("report.json has no goals")
    lines += ["Table 7 gives the project's goals on those figures, as the run judged them.", ""]
    lines += table("Table 7. Project goals", ["Goal", "Status", "Figure and bound"],
                   [[item["name"], item["status"], item["text"]] for item in goals])
    return lines


# ---------------------------------------------------------------------------
# timing, trim, gain and noise
# ---------------------------------------------------------------------------

def timing(run, wake):
    late, early = wake[TYPICAL]["late"], wake[TYPICAL]["early"]
    record = late["record"]
    vdd = run.vdd(TYPICAL)
    rises = measure.rising_edges(record["time"], record["track"], vdd / 2)
    falls = measure.falling_edges(record["time"], record["track"], vdd / 2)
    periods = np.diff(falls)
    widths = [fall - rises[rises < fall][-1] for fall in falls if np.any(rises < fall)]
    if len(periods) < 10 or len(widths) < 10:
        raise SheetError("the wake record has too few samples for the timing")
    period = float(np.median(periods))
    width = float(np.median(widths))
    tick = period / 20
    delays = {}
    for name, sequence in (("late", late), ("early", early)):
        enable = sequence["rises"][0]
        track_rises = measure.rising_edges(sequence["record"]["time"], sequence["record"]["track"], vdd / 2)
        if not np.any(track_rises > enable):
            raise SheetError(f"the {name} wake record has no track phase after en rises")
        _, first = curves.first_live(sequence, enable)
        delays[name] = (float(track_rises[track_rises > enable][0] - enable), first)
    earliest = min(curves.first_live(wake[where][name], wake[where][name]["rises"][k])[1]
                   for where in wake for name in ("late", "early") for k in range(3))

    lines = heading("5. Timing of a sample")
    lines += [
        f"A sample takes {period * 1e9:.1f} ns, 20 ticks of {tick * 1e9:.2f} ns from the controller's",
        "200 MHz clock. chop changes only at the start of tick 0, track is high for ticks",
        "0 to 7 and the sample is taken when track falls. The SAR converts during ticks 8",
        "to 18, and reset takes both plates of each capacitor to vcm in tick 19. Table 8",
        f"gives the phases, with the period and track width measured on the wake record at",
        f"{TYPICAL} of the run.",
        "",
    ]
    lines += table("Table 8. Phases of one sample", ["Ticks", "track", "reset", "chop", "Duration"], [
        ["0 to 7", "1", "0", "set at the start of tick 0", f"{width * 1e9:.1f} ns, measured"],
        ["8 to 18", "0", "0", "held", f"{11 * tick * 1e9:.0f} ns"],
        ["19", "0", "1", "held", f"{tick * 1e9:.0f} ns"],
        ["0 to 19", "-", "-", "-", f"{period * 1e9:.1f} ns, measured"],
    ])
    lines += [
        "While en is low the controller parks track low and reset high, and the chopper holds",
        "both of its phases off, so no pin that stays driven carries current. When en rises,",
        "the controller counts 16 ticks after its two-flop synchronizer and then starts the",
        "first track phase at the next sample boundary, so the first sample is taken on a",
        "driver that has reached its operating point. Depending on where in the sample en",
        "rises, the first track phase starts 90 to 190 ns after en and the first sample is",
        "taken 130 to 230 ns after it. The controller output live_tag is high with every code",
        "whose sample had its whole track phase, and low with codes converted in power-down,",
        "during the count or after a track phase cut short by en falling. The receiver",
        "discards the codes whose live_tag is low.",
        "",
        "The wake testbench raises en at the phase that gives the earliest first sample,",
        "the one with the least time to wake, and 0.5 ns before a sampling instant, which",
        "leaves the least time for the last sample within 500 ns. In its early run at",
        f"{TYPICAL}, track first rises {delays['early'][0] * 1e9:.1f} ns after en and the first live sample",
        f"is taken {delays['early'][1] * 1e9:.1f} ns after en. In its late run, where en rises 0.5 ns",
        f"before a sampling instant, they come {delays['late'][0] * 1e9:.1f} and {delays['late'][1] * 1e9:.1f} ns after en.",
        "Figure 5 shows en, track and live_tag around the first sample of the early run. Over",
        "every corner, both runs and every wake of the run, the earliest good sample is the",
        f"first live one, {earliest * 1e9:.1f} ns after en at the earliest (Table 12).",
        "",
        "The held voltage seen by the comparator is the input times a gain below one,",
        "because each 1 pF capacitor shares its charge with the comparator-side load when",
        "track opens. The trim testbench measures this gain in both chop states on every",
        "mismatch sample.",
        "",
    ]
    return lines


def trim_gain(run):
    row, _ = run.row_by_figure("trim.offset_27_mv")
    gains = []
    for value in run.row_values(row.name):
        folder = run.bench_folder("trim", value.where)
        gains.append(sheet.read_figures(folder, ["gain"])["gain"])
    if not gains:
        raise SheetError("no trim run gave a gain")
    return np.array(gains)


def trim_section(run, gains, mismatch, computed):
    row27, _ = run.row("offset_trimmed_27")
    lines = heading("6. Trim")
    lines += [
        "The offset is trimmed once, at 27 C and 1.8 V, with both inputs at the input",
        "common mode. The controller alternates chop on every sample, so each sum holds",
        "both chop states equally and the part of the offset that reverses with chop",
        "cancels. It takes a 16-sample sum of 2 code - 1023 for the sign and for each of",
        "the magnitude bits 8 to 1, with the 0.25 mV search cell adding back half a step",
        "during the trials, then checks the codes one step either side with 8 samples",
        "each. The code is written to trim4 to trim0 and held by the controller until",
        "reset. The controller's trim_start must rise at least two clock periods (10 ns)",
        "after en. An edge sooner than that can end the trim on the next clock with",
        "trim_done high, trim_ok low and the code held before it restored, and one raised",
        "together with en or while en is low always does. A positive code lowers the held",
        "voltage by 0.5 mV a step, input-referred, and the range is -7.5 to +7.5 mV.",
        "",
        "Table 9 gives the gain from the input to the held comparator voltage, which the",
        f"trim testbench prints for each of its {len(gains)} mismatch samples at {TYPICAL}",
        f"({run.label()}, view {run.view(run.row_values(row27.name))}).",
        "The gain is below one because of the charge shared with the comparator side.",
        "",
    ]
    lines += table("Table 9. Gain from the input to the held voltage", ["Quantity", "Value"], [
        ["Mean gain", f"{np.mean(gains):.4f}"],
        ["Least and greatest", f"{np.min(gains):.4f} and {np.max(gains):.4f}"],
    ])
    offsets, _, after, codes, ok = computed
    lines += [
        f"Table 10 gives the offset before and after trim over the {len(offsets)} static mismatch",
        f"samples of {mismatch['label']}. The offset after trim is computed from each",
        "sample's offset m and chop-reversing part d by the search's own arithmetic",
        f"(0.5 mV step, 0.25 mV search cell, the stand-in's quantizer and the mean gain",
        "above, no noise). These are not trims run on transistors. Those are the trimmed",
        "offset rows of section 4.",
        "",
    ]
    lines += table("Table 10. Offset before and after trim, computed from the static runs",
                   ["Quantity", "Value"], [
                       ["Samples", f"{len(offsets)}"],
                       ["Sigma of the offset before trim", f"{np.std(offsets, ddof=1):.3f} mV"],
                       ["Largest offset before trim", f"{np.max(np.abs(offsets)):.3f} mV"],
                       ["Samples the search rejects", f"{int(np.sum(~ok))}"],
                       ["Largest offset after trim", f"{np.max(np.abs(after[ok])):.3f} mV"],
                       ["Largest code", f"{int(np.max(np.abs(codes)))}"],
                   ])
    return lines


def read_mismatch(root):
    path = os.path.join(root, "doc", "mismatch.rst")
    text = sheet.read_text(path)
    run = re.search(r"The run was ``([^`]+)``", text)
    if not run:
        raise SheetError(f"{path}: no run named")
    flat = " ".join(text.split())
    if "on the schematic" in flat:
        view = "schematic"
    elif "on the extracted" in flat:
        view = "extracted"
    else:
        raise SheetError(f"{path}: no view named")
    samples = re.findall(r"^(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if len(samples) < 2:
        raise SheetError(f"{path}: no sample table")
    try:
        offsets = np.array([float(sample[1]) for sample in samples])
        reversing = np.array([float(sample[2]) for sample in samples])
    except ValueError as error:
        raise SheetError(f"{path}: {error}") from error
    commit = sheet.git_last_change(root, "doc/mismatch.rst")
    return {"offsets": offsets, "reversing": reversing, "view": view,
            "label": f"``{run.group(1)}`` on the {view} (recorded in commit {commit})"}


# quantity, testbench, printed figure, format
CORNER_FIGURES = [
    ("Gain, input to held voltage", "function", "gain", "{:.4f}"),
    ("Differential input resistance (ohm)", "function", "rin_ohm", "{:.0f}"),
    ("Noise at dacp less dacn, track phase, .noise estimate (uV rms)", "model", "plate_noise_estimate_uv", "{:.0f}"),
    ("Noise of a held sample, .noise estimate (uV rms)", "model", "held_noise_estimate_uv", "{:.0f}"),
]

# where each testbench prints its figures: a deck's post-processing, or a
# command bench's own output
FIGURE_LOGS = {"function": ("post.log",), "model": ("command.log",)}


def and_list(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def cells_view(folder):
    """What a run folder's transistor runs simulate, from its cells.spice."""
    extracted, schematic = sheet.cell_views(os.path.join(folder, "cells.spice"))
    words = []
    if extracted:
        words.append(f"extracted {and_list(extracted)}")
    if schematic:
        words.append(f"schematic {and_list(schematic)}")
    return ", ".join(words)


def corner_table(run):
    """Each corner's figures of CORNER_FIGURES, with the view of their runs."""
    rows = []
    for quantity, bench, name, form in CORNER_FIGURES:
        cells, views = [], set()
        for corner in run.corners:
            folder = run.bench_folder(bench, corner)
            cells.append(form.format(sheet.read_figures(folder, [name], logs=FIGURE_LOGS[bench])[name]))
            views.add(cells_view(folder))
        if len(views) != 1:
            raise SheetError(f"the {bench} runs simulated different cells at different corners: {sorted(views)}")
        rows.append([quantity, f"{bench} ({name})", views.pop()] + cells)
    return rows


def corner_section(run):
    lines = heading("7. Gain, input resistance and noise")
    lines += [
        "Table 11 gives the gain, the input resistance and the noise at every corner of the",
        f"run ({run.label()}).",
        "The function testbench fits the gain from the input to the held voltage over 32",
        "held samples of its -1 dBFS tone. Over the same record it fits the current into",
        "inp against inp less inn, which gives the differential resistance at the pins.",
        "The source sees it through the input resistors, the chopper and the summing",
        "nodes, so it holds the chopper's switches and is measured, not computed from the",
        "resistors.",
        "",
        "ngspice has no periodic noise analysis and its devices are silent in a transient,",
        "so the noise figures are estimates. The model testbench runs a closed-loop .noise",
        "analysis in the track phase and integrates the output noise at the DAC-side plates",
        "from 1 kHz to 10 GHz, which holds the track switches' kT/C. The held-sample",
        "estimate takes that noise through the hold gain and adds the kT/C of the",
        "comparator-side switches on 1 pF.",
        "",
        "The View column names what each testbench's transistor runs simulate, read from",
        "the cells of its run folders.",
        "",
    ]
    lines += table("Table 11. Gain, input resistance and noise at each corner",
                   ["Quantity", "Testbench (figure)", "View"] + list(run.corners), corner_table(run))
    return lines


# ---------------------------------------------------------------------------
# curves
# ---------------------------------------------------------------------------

def save(figure_object, path, run_words):
    figure_object.tight_layout()
    figure_object.savefig(path, dpi=100, metadata={
        "Software": f"{GENERATOR} (make datasheet)",
        "Description": f"Generated by {GENERATOR} from {run_words}. Do not edit by hand.",
    })
    plt.close(figure_object)
    if os.path.getsize(path) > 100_000:
        raise SheetError(f"{path} is over 100 kB")


def settle_curve(run, folder_out):
    row, line = run.row_by_figure("settle.error_mv")
    where = line.where
    folder = run.bench_folder("settle", where)
    settled = curves.settle_curves(folder, run.vdd(where))
    at_40 = max((abs(curves.error_at(time, error, 40e-9)) for _, time, error in settled))
    if abs(at_40 - run.value(row.name, where).value) > 1e-3 + 0.01 * abs(at_40):
        raise SheetError(f"the settle record at {where} reads {at_40:.4g} mV at 40 ns, the run "
                         f"{run.value(row.name, where).value:.4g} mV")
    view = run.view([run.value(row.name, where)], folder)

    plot, axes = plt.subplots(figsize=(6.4, 3.4))
    for name, time, error in settled:
        axes.plot(time * 1e9, error, label=f"chop {name}")
    axes.axhline(0.8, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-0.8, color="grey", linestyle="--", linewidth=0.8)
    axes.axvline(40, color="black", linestyle=":", linewidth=0.8)
    axes.set_ylim(-5, 5)
    axes.set_xlim(-10, 120)
    axes.set_xlabel("time after the chop edge (ns)")
    axes.set_ylabel("output error (mV)")
    axes.set_title(f"settling after a full-scale reversal, {where}")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(plot, os.path.join(folder_out, "settle.png"), f"the sign-off run of commit {run.commit}")
    caption = [
        f"Figure 1. Differential output (dacp less dacn) against its value 1 us later, after",
        f"a full-scale chopper reversal with track held on, at {where}, the worst corner of",
        f"row {row.name} ({at_40:.3f} mV at 40 ns). The band is 0.8 mV. View: {view}.",
        f"Run: {run.label()}, record spec/settle/{where}/settle.txt.",
    ]
    return "settle.png", caption


def thd_curve(run, folder_out):
    row, _ = run.row_by_figure("thd.thd_dbc")
    folder = run.bench_folder("thd", TYPICAL)
    frequency, level = curves.thd_spectrum(folder, run.vdd(TYPICAL))
    _, demodulated = post.thd_samples(folder, run.vdd(TYPICAL))
    thd = measure.thd_dbc(demodulated, post.TONE_CYCLES)
    judged = run.value(row.name, TYPICAL)
    if abs(thd - judged.value) > 0.05:
        raise SheetError(f"the thd record reads {thd:.2f} dBc, the run {judged.value:.2f} dBc")

    plot, axes = plt.subplots(figsize=(6.4, 3.4))
    shown = np.maximum(level, -140)
    axes.vlines(frequency[1:] * 10, -140, shown[1:], linewidth=1.2)
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, 5)
    axes.set_xlabel("frequency (MHz), fs = 10 MHz")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"demodulated spectrum, 128 samples, {TYPICAL}")
    axes.grid(alpha=0.3)
    save(plot, os.path.join(folder_out, "thd_spectrum.png"), f"the sign-off run of commit {run.commit}")
    caption = [
        f"Figure 2. Spectrum of 128 held samples of a -1 dBFS tone at 13/128 of fs",
        f"(1.016 MHz), demodulated by the chop bits after the offset of 16 samples at rest",
        f"is subtracted, at {TYPICAL}. THD (harmonics 2 to 5) is {thd:.1f} dBc. Bins below",
        f"-140 dBc are drawn at -140 dBc. View: {run.view([judged], folder)}.",
        f"Run: {run.label()}, record spec/thd/{TYPICAL}/thd.txt.",
    ]
    return "thd_spectrum.png", caption


def offset_curve(mismatch, computed, folder_out):
    offsets, _, after, _, ok = computed
    plot, axes = plt.subplots(figsize=(6.4, 3.4))
    index = np.arange(1, len(offsets) + 1)
    axes.plot(index, offsets, "o", markersize=3, label="before trim (static run)")
    axes.plot(index[ok], after[ok], "s", markersize=3, label="after trim (computed)")
    if np.any(~ok):
        axes.plot(index[~ok], offsets[~ok], "x", color="red", label="search rejects")
    axes.axhline(0.8, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-0.8, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("input-referred offset (mV)")
    axes.set_title("offset before and after trim, tt, 27 C")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(plot, os.path.join(folder_out, "offset_trim.png"), "the static runs of doc/mismatch.rst")
    caption = [
        "Figure 3. Input-referred offset of each static mismatch sample before trim, and",
        "after trim as computed from its m and d by the search's arithmetic (not trimmed",
        f"on transistors). Static runs: {mismatch['label']}.",
    ]
    return "offset_trim.png", caption


def wake_curve(run, wake, folder_out):
    row, line = run.row_by_figure("wake.first_error_mv")
    where = line.where
    sequence = wake[where]["early"]
    record = sequence["record"]
    rise = sequence["rises"][0]
    first, delay = curves.first_live(sequence, rise)
    time = record["time"]
    chosen = (time >= rise - 100e-9) & (time <= rise + 1.2e-6)

    plot, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                        gridspec_kw={"height_ratios": [1, 2]})
    upper.plot((time[chosen] - rise) * 1e9, record["en"][chosen], label="en")
    upper.plot((time[chosen] - rise) * 1e9, record["track"][chosen], label="track", linewidth=0.8)
    upper.set_ylabel("V")
    upper.legend(fontsize=8, loc="right")
    instants = sequence["instants"]
    inside = (instants > rise) & (instants <= rise + 1.2e-6)
    lower.plot((instants[inside] - rise) * 1e9, sequence["errors"][inside], "o-", markersize=3)
    lower.axhline(0.8, color="grey", linestyle="--", linewidth=0.8)
    lower.axhline(-0.8, color="grey", linestyle="--", linewidth=0.8)
    lower.axvline(500, color="black", linestyle=":", linewidth=0.8)
    lower.set_ylim(-1, 1)
    lower.set_xlabel("time after en rises (ns)")
    lower.set_ylabel("held sample error (mV)")
    upper.set_title(f"wake from cold power-down, earliest phase, {where}")
    lower.grid(alpha=0.3)
    upper.grid(alpha=0.3)
    save(plot, os.path.join(folder_out, "wake.png"), f"the sign-off run of commit {run.commit}")
    caption = [
        f"Figure 4. Wake from cold power-down at the earliest phase at {where}, the worst corner",
        f"of row {row.name}: en and track, and the error of each held sample against the settled",
        f"mean of its chop state. The first sample is taken {delay * 1e9:.0f} ns after en rises and reads",
        f"{sequence['errors'][first]:.3f} mV. View: "
        f"{run.view([run.value(row.name, where)], run.bench_folder('wake', where))}. Run: {run.label()},",
        f"record spec/wake/{where}/wake_early.txt.",
    ]
    return "wake.png", caption


def wake_timing_curve(run, wake, folder_out):
    sequence = wake[TYPICAL]["early"]
    record = sequence["record"]
    vdd = run.vdd(TYPICAL)
    rise = sequence["rises"][0]
    first, delay = curves.first_live(sequence, rise)
    time = record["time"]
    chosen = (time >= rise - 50e-9) & (time <= rise + 400e-9)
    offset = 1.3 * vdd

    plot, axes = plt.subplots(figsize=(6.4, 2.8))
    for level, name in enumerate(("en", "track", "live")):
        axes.plot((time[chosen] - rise) * 1e9, record[name][chosen] - level * offset, linewidth=1.0)
        axes.text(-48, vdd / 2 - level * offset, "live_tag" if name == "live" else name, fontsize=8,
                  va="center")
    instant = (sequence["instants"][first] - rise) * 1e9
    axes.axvline(instant, color="grey", linestyle="--", linewidth=0.8)
    axes.text(instant + 4, vdd * 1.08, f"first sample, {instant:.0f} ns", fontsize=8)
    axes.set_ylim(-2 * offset - 0.1 * vdd, 1.3 * vdd)
    axes.set_yticks([])
    axes.set_xlabel("time after en rises (ns)")
    axes.set_title(f"first sample after en, earliest phase, {TYPICAL}")
    save(plot, os.path.join(folder_out, "wake_timing.png"), f"the sign-off run of commit {run.commit}")
    caption = [
        f"Figure 5. en, track and live_tag around the first sample after a cold wake at the",
        f"earliest phase, {TYPICAL}. The controller counts 16 ticks before the first track phase, and",
        f"live_tag rises with the code of that sample, taken {delay * 1e9:.1f} ns after en. Run:",
        f"{run.label()}, record spec/wake/{TYPICAL}/wake_early.txt.",
    ]
    return "wake_timing.png", caption


def wake_table(run, wake):
    row, _ = run.row_by_figure("wake.first_error_mv")
    rows = []
    for where, runs in wake.items():
        for name in ("early", "late"):
            sequence = runs[name]
            if len(sequence["rises"]) != 3:
                raise SheetError(f"the {name} wake record at {where} has {len(sequence['rises'])} wakes, "
                                 "expected 3")
            cells = [where, name]
            for rise in sequence["rises"]:
                first, delay = curves.first_live(sequence, rise)
                good, _ = curves.earliest_good(sequence["instants"], sequence["errors"], rise, sequence["falls"])
                if good != first:
                    raise SheetError(f"the first live sample at {where}, {name} run, is not good")
                cells.append(f"{delay * 1e9:.0f} ns, {sequence['errors'][first]:.3f} mV")
            rows.append(cells)
    lines = [
        "Table 12 gives the first live sample after en rises, its delay and its error against",
        "the settled value of its chop state, for a wake from cold and after 50 ns and 2 us in",
        "power-down. The early run raises en where the first sample comes soonest after it,",
        "and the late run 0.5 ns before a sampling instant. In every",
        "case the first live sample is also the earliest from which every held sample stays",
        f"within 0.8 mV. View: {run.view(run.row_values(row.name))}. Run: {run.label()}, records",
        "spec/wake/CORNER/wake_early.txt and wake_late.txt.",
        "",
    ]
    lines += table("Table 12. First live sample after enable",
                   ["Corner", "Phase", "From cold", "After 50 ns off", "After 2 us off"], rows)
    return lines


def curves_section(run, wake, mismatch, computed, folder_out, relative):
    lines = heading("8. Typical curves")
    lines += ["The curves below are drawn from the records of the runs named under each.", ""]
    for name, caption in (settle_curve(run, folder_out), thd_curve(run, folder_out),
                          offset_curve(mismatch, computed, folder_out), wake_curve(run, wake, folder_out),
                          wake_timing_curve(run, wake, folder_out)):
        lines += figure(f"{relative}/{name}", caption)
    lines += wake_table(run, wake)
    return lines


def layout_section(run, doc_folder):
    report_path = os.path.join(run.root, "build", "signoff", "amplifier", "report.json")
    report = sheet.read_report(report_path)
    if sheet.run_commit(run.root, report) != run.commit:
        raise SheetError(f"{report_path} is not of commit {run.commit}")
    checks = report["checks"]
    results = []
    for check in ("drc", "lvs", "pex"):
        items = checks.get(check, {}).get("items", [])
        if not items:
            raise SheetError(f"{report_path}: no {check} result")
        results.append([check.upper(), checks[check]["status"], items[0]["text"]])
    area = report["figures"].get("amplifier.area_um2")
    if area is None:
        raise SheetError(f"{report_path}: no amplifier area")
    if not os.path.exists(os.path.join(doc_folder, "amplifier_layout.png")):
        raise SheetError("doc/amplifier_layout.png is missing")
    lines = heading("9. Layout")
    lines += [
        "The amplifier is drawn with common-centroid input and control pairs, dummies and",
        "a unit-cell trim DAC, and extracted with capacitance only. The other blocks are",
        f"schematics with estimated wire loads. The drawn amplifier covers {area:.0f} um2.",
        f"Table 13 gives its checks from ``signoff run signoff/amplifier.toml`` of the same",
        f"run, commit {run.commit}.",
        "",
    ]
    lines += table("Table 13. Checks of the drawn amplifier", ["Check", "Status", "Result"], results)
    picture = sheet.git_last_change(run.root, "doc/amplifier_layout.png")
    lines += figure("amplifier_layout.png", [f"Figure 6. Layout of the amplifier, drawn by layout/plot.py from "
                                             f"the GDS of layout/amplifier.py (picture committed in {picture})."])
    if not os.path.isfile(os.path.join(run.root, "doc", "controller_layout.png")):
        raise SheetError("doc/controller_layout.png is missing")
    routed = sheet.git_last_change(run.root, "doc/controller_layout.png")
    lines += [
        "",
        "The controller is synthesised and routed on sky130hd by the stock OpenROAD flow",
        "(``make flow``, doc/notes_flow.rst), and its slack and violation rows are those of",
        "Table 4. It is a separate digital block beside the macro.",
        "",
    ]
    lines += figure("controller_layout.png", [f"Figure 7. Routed controller, routing layers only, drawn by "
                                              f"flow/picture.py from the flow's final GDS (picture committed in "
                                              f"{routed})."])
    return lines


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

def build(args):
    run = Run(args.root, args.config)
    os.makedirs(args.figures, exist_ok=True)
    doc_folder = os.path.dirname(os.path.abspath(args.out))
    relative = os.path.relpath(args.figures, doc_folder)

    wake = {}
    for where in run.corners:
        wake[where] = {name: curves.wake_sequence(run.bench_folder("wake", where), run.vdd(where), name)
                       for name in ("late", "early")}

    gains = trim_gain(run)
    mismatch = read_mismatch(args.root)
    results = [curves.trimmed_offset(m, d, float(np.mean(gains)))
               for m, d in zip(mismatch["offsets"], mismatch["reversing"])]
    codes = np.array([result[0] for result in results])
    ok = np.array([result[1] for result in results])
    after = np.array([result[2] for result in results])
    computed = (mismatch["offsets"], mismatch["reversing"], after, codes, ok)

    title = "ocavo-drive datasheet"
    lines = [
        f".. Generated by {GENERATOR} (make datasheet) from the sign-off run of commit",
        f".. {run.commit}. Do not edit by hand.",
        "",
        "=" * len(title), title, "=" * len(title), "",
    ]
    lines += description(run)
    lines += pins(run)
    lines += conditions(run)
    lines += characteristics(run)
    lines += timing(run, wake)
    lines += trim_section(run, gains, mismatch, computed)
    lines += corner_section(run)
    lines += curves_section(run, wake, mismatch, computed, args.figures, relative)
    lines += layout_section(run, doc_folder)
    text = "\n".join(rewrap(lines)) + "\n"
    with open(args.out, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"wrote {args.out} from the run of commit {run.commit} ({run.date}), verdict {run.verdict}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=ROOT, help="root of the sign-off run (default: the project)")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.rst"))
    parser.add_argument("--figures", default=os.path.join(ROOT, "doc", "datasheet"))
    args = parser.parse_args()
    try:
        build(args)
    except (SheetError, MeasureError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
