# ---------------------------------------------------------------------------
# sheet.py  Readers of a sign-off run's tables and records
# ---------------------------------------------------------------------------
"""Reads what `signoff run` leaves: spec/table.md, spec/values.csv, the
configuration it judged and the figures each bench run printed."""
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field

from ocavo.flow_figures import FlowReportError, corner_slack


class SheetError(Exception):
    """A run file or row that the datasheet needs is missing or unreadable."""


# ---------------------------------------------------------------------------
# spec/table.md
# ---------------------------------------------------------------------------

TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")


@dataclass
class TableRow:
    about: str
    limit: str
    low: float | None
    high: float | None
    worst: float | None
    unit: str
    where: str
    least: float | None
    greatest: float | None
    status: str


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise SheetError(f"{path}: {error.strerror}") from error


def parse_number(text, what):
    """A figure as the table prints it, or None where the table has none."""
    text = text.strip()
    if text in ("", "-", "—", "n/a"):
        return None
    try:
        value = float(text)
    except ValueError as error:
        raise SheetError(f"{what}: '{text}' is not a number") from error
    if not math.isfinite(value):
        raise SheetError(f"{what}: '{text}' is not a finite number")
    return value


def parse_limit(text, what="limit"):
    """Bounds of a limit such as 'at most 0.8' or 'at least 1000, at most 2600'."""
    low = high = None
    text = text.strip()
    if text in ("", "no limit"):
        return None, None
    for part in text.split(","):
        match = re.fullmatch(r"\s*at (most|least)\s+(\S+)\s*", part)
        if not match:
            raise SheetError(f"{what}: unreadable limit '{text}'")
        value = parse_number(match.group(2), what)
        if value is None:
            raise SheetError(f"{what}: unreadable limit '{text}'")
        if match.group(1) == "most":
            high = value
        else:
            low = value
    return low, high


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise SheetError(f"not a table line: '{line}'")
    return [cell.strip() for cell in line[1:-1].split("|")]


def parse_table(text, source="table.md"):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise SheetError(f"{source}: no table")
    header = tuple(split_cells(lines[0]))
    if header != TABLE_COLUMNS:
        raise SheetError(f"{source}: columns {header}, expected {TABLE_COLUMNS}")
    if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1]):
        raise SheetError(f"{source}: no rule under the header")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if len(cells) != len(TABLE_COLUMNS):
            raise SheetError(f"{source}, line {number}: {len(cells)} cells, expected {len(TABLE_COLUMNS)}")
        about, limit, worst, unit, where, least, greatest, status = cells
        what = f"{source}, row '{about}'"
        if not about or not status:
            raise SheetError(f"{what}: blank name or status")
        low, high = parse_limit(limit, what)
        rows.append(TableRow(about, limit, low, high, parse_number(worst, what), unit, where,
                             parse_number(least, what), parse_number(greatest, what), status))
    if not rows:
        raise SheetError(f"{source}: the table has no rows")
    return rows


def read_table(path):
    return parse_table(read_text(path), path)


# ---------------------------------------------------------------------------
# spec/values.csv
# ---------------------------------------------------------------------------

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
VIEWS = {"layout": "extracted", "schematic": "schematic", "model": "model", "configured": "command"}


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def parse_values(text, source="values.csv"):
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUE_COLUMNS:
        raise SheetError(f"{source}: columns {header}, expected {VALUE_COLUMNS}")
    values = {}
    for number, cells in enumerate(reader, start=2):
        if not cells:
            continue
        if len(cells) != len(VALUE_COLUMNS):
            raise SheetError(f"{source}, line {number}: {len(cells)} cells, expected {len(VALUE_COLUMNS)}")
        row, where, value, unit, netlist = (cell.strip() for cell in cells)
        figure = parse_number(value, f"{source}, line {number}")
        if figure is None or not row or not where:
            raise SheetError(f"{source}, line {number}: blank row, place or value")
        if netlist not in VIEWS:
            raise SheetError(f"{source}, line {number}: unknown netlist '{netlist}'")
        values.setdefault(row, []).append(Value(row, where, figure, unit, netlist))
    if not values:
        raise SheetError(f"{source}: no values")
    return values


def read_values(path):
    return parse_values(read_text(path), path)


def view_of(values):
    """Words for the views that a row's values come from."""
    views = sorted({VIEWS[value.netlist] for value in values})
    if not views:
        raise SheetError("a row with no values has no view")
    return " and ".join(views)


# ---------------------------------------------------------------------------
# figures printed by a run
# ---------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, source="log"):
    """Every 'name = number' line; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1)] = value
    return figures


def read_figures(folder, names, logs=("post.log", "run.log")):
    """The named figures of one run folder, from its post-processing or its deck."""
    found = {}
    present = [os.path.join(folder, log) for log in logs if os.path.exists(os.path.join(folder, log))]
    if not present:
        raise SheetError(f"{folder}: no {' or '.join(logs)}")
    for path in present:
        for name, value in parse_figures(read_text(path), path).items():
            found.setdefault(name, value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SheetError(f"{folder}: no figure {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise SheetError(f"{folder}: {name} is not finite")
    return {name: found[name] for name in names}


# ---------------------------------------------------------------------------
# configuration of the run
# ---------------------------------------------------------------------------

@dataclass
class SpecRow:
    name: str
    figure: str
    about: str
    unit: str
    stretch: bool
    corners: list = field(default_factory=list)
    samples: int = 0
    statistic: str = ""
    source: str = "specification"


def load_config(root, path):
    """A configuration with its included files, as one list of tables. Each
    [[spec]] entry is marked as the project's when it comes from the file
    itself, and as the specification's when it comes from an included file."""
    merged = {"spec": [], "goal": [], "corner": [], "bench": []}
    pending = [path]
    while pending:
        name = pending.pop(0)
        source = "project" if name == path else "specification"
        try:
            with open(os.path.join(root, name), "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise SheetError(f"{name}: {error.strerror}") from error
        except tomllib.TOMLDecodeError as error:
            raise SheetError(f"{name}: {error}") from error
        includes = data.get("include", [])
        pending += [includes] if isinstance(includes, str) else list(includes)
        for key in merged:
            merged[key] += [dict(entry, source=source) for entry in data.get(key, [])]
    return merged


def spec_rows(config):
    rows = []
    for entry in config["spec"]:
        try:
            rows.append(SpecRow(entry["name"], entry["figure"], entry.get("about", entry["name"]),
                                entry.get("unit", ""), bool(entry.get("stretch", False)),
                                list(entry.get("corners", [])), int(entry.get("samples", 0)),
                                entry.get("statistic", ""), entry.get("source", "specification")))
        except KeyError as error:
            raise SheetError(f"a [[spec]] entry has no {error.args[0]}") from error
    return rows


def match_rows(table, rows):
    """Pair each table row with its configuration row by the words of the row."""
    by_about = {}
    for row in rows:
        if row.about in by_about:
            raise SheetError(f"two rows share the words '{row.about}'")
        by_about[row.about] = row
    paired = []
    for line in table:
        if line.about not in by_about:
            raise SheetError(f"table row '{line.about}' is not in the configuration")
        paired.append((by_about[line.about], line))
    return paired


# ---------------------------------------------------------------------------
# run identity
# ---------------------------------------------------------------------------

def read_report(path):
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise SheetError(f"{path}: {error}") from error
    for key in ("verdict", "inputs", "checks"):
        if key not in report:
            raise SheetError(f"{path}: no '{key}'")
    return report


def run_date(path):
    stamp = os.path.getmtime(path)
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def run_commit(root, report):
    """The commit of the run's tree, once every input the run hashed matches it."""
    try:
        commit = subprocess.run(["git", "-C", root, "rev-parse", "--short=7", "HEAD"], check=True,
                                capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SheetError(f"{root}: no git commit ({error})") from error
    changed = []
    for name, digest in report["inputs"].items():
        path = os.path.join(root, name)
        try:
            with open(path, "rb") as handle:
                actual = hashlib.sha256(handle.read()).hexdigest()
        except OSError:
            changed.append(name)
            continue
        if actual != digest:
            changed.append(name)
    if changed:
        raise SheetError(f"the run's inputs differ from the tree at {commit}: {', '.join(sorted(changed)[:5])}")
    tracked = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True).stdout.split("\n")
    dirty = [line[3:] for line in tracked if line[3:] in report["inputs"]]
    if dirty:
        raise SheetError(f"inputs changed since {commit} and not committed: {', '.join(dirty)}")
    return commit


def git_last_change(root, path):
    """Short commit and date of the last commit that changed path."""
    try:
        found = subprocess.run(["git", "-C", root, "log", "-1", "--format=%h %cs", "--", path], check=True,
                               capture_output=True, text=True).stdout.split()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SheetError(f"{path}: no git history ({error})") from error
    if len(found) != 2:
        raise SheetError(f"{path} is not committed")
    return f"{found[0]}, {found[1]}"


def same_cells(first, second):
    """Whether two runs' cells.spice hold the same netlists, title aside."""
    bodies = []
    for path in (first, second):
        lines = read_text(path).splitlines()
        if not lines:
            raise SheetError(f"{path} is empty")
        bodies.append(lines[1:] if lines[0].startswith("*") else lines)
    return bodies[0] == bodies[1]


def extracted_cells(path):
    """Cells that a run's cells.spice holds as extractions, from its headers."""
    return re.findall(r"^\*\s+(\w+), extracted\b", read_text(path), re.MULTILINE)


# ---------------------------------------------------------------------------
# where a figure was judged
# ---------------------------------------------------------------------------

def corner_name(process, temperature, vdd):
    """A condition named in the pattern of the run's corners (tt_m40C_1v80)."""
    sign = "m" if temperature < 0 else ""
    return f"{process}_{sign}{abs(temperature):g}C_{vdd:.2f}".replace(".", "v")


def worst_temperature(by_temperature, worst, what):
    """The temperature whose figure is the row's worst, magnitudes compared."""
    if not by_temperature:
        raise SheetError(f"{what}: no figure at any temperature")
    temperature = max(by_temperature, key=lambda key: abs(by_temperature[key]))
    found = abs(by_temperature[temperature])
    if abs(found - abs(worst)) > 1e-6 + 1e-4 * abs(worst):
        raise SheetError(f"{what}: the largest figure over temperature is {found:.6g}, the run's worst {worst:.6g}")
    return temperature


def deck_temperatures(text):
    """Temperatures that a deck sets after its operating point."""
    found = [float(value) for value in re.findall(r"^\s*option\s+temp\s*=\s*(-?[\d.]+)\s*$", text, re.MULTILINE)]
    for values in re.findall(r"^\s*foreach\s+temperature\s+(.+)$", text, re.MULTILINE):
        found += [float(value) for value in values.split()]
    return set(found)


LIBERTY_CORNER = re.compile(r"^corner (\S+) \S*?__(\w+)\.lib\s*$", re.MULTILINE)


def flow_worst_corners(reports):
    """Liberty corner and slack of the worst setup and of the worst hold
    path, from the flow's slack logs, one a corner."""
    found = []
    for source, text in reports:
        names = LIBERTY_CORNER.findall(text)
        if len(names) != 1:
            raise SheetError(f"{source}: expected one corner line naming its Liberty file, found {len(names)}")
        try:
            _, setup, hold = corner_slack(text, source)
        except FlowReportError as error:
            raise SheetError(str(error)) from error
        found.append((names[0][1], setup, hold))
    if len(found) < 2:
        raise SheetError(f"{len(found)} slack logs, expected the slow and the fast corner")
    setup = min(found, key=lambda item: item[1])
    hold = min(found, key=lambda item: item[2])
    return {"setup": (setup[0], setup[1]), "hold": (hold[0], hold[2])}


def cell_views(path):
    """Cells that a run's cells.spice holds extracted and as schematics."""
    text = read_text(path)
    extracted = extracted_cells(path)
    cells = [name for name in re.findall(r"^\*\s+(\w+)\s*$", text, re.MULTILINE) if name not in extracted]
    if not cells and not extracted:
        raise SheetError(f"{path}: no cell headers")
    return extracted, cells
