# ----------------------------------------------------------------------------
# corners.py  Corner tables and kit path for the block decks
# ----------------------------------------------------------------------------

import os
import pathlib
import tomllib
from typing import NamedTuple


class Corner(NamedTuple):
    process: str
    temp: float
    vdd: float
    res: str
    cap: str


# the locked corners, tt with nominal passives
LOCKED = {
    "tt_27C_1v80":  Corner("tt", 27,  1.80, "nom",  "nom"),
    "ss_m40C_1v71": Corner("ss", -40, 1.71, "high", "high"),
    "ss_85C_1v71":  Corner("ss", 85,  1.71, "high", "high"),
    "ff_85C_1v89":  Corner("ff", 85,  1.89, "low",  "low"),
}


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set, so the sky130A models cannot be found")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (path / "sky130.lib.spice").is_file():
        raise SystemExit(f"no sky130.lib.spice under {path}")
    return path


def expand(text):
    # the runners write the kit's real path so that a run folder does not
    # depend on the shell it was made from
    return text.replace("$PDK_ROOT", str(kit().parents[2]))


def load(config):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    table = {}
    for entry in data.get("corner", []):
        try:
            table[entry["name"]] = Corner(entry["process"], entry["temp"], entry["vdd"],
                                          entry.get("res", "nom"), entry.get("cap", "nom"))
        except KeyError as missing:
            raise SystemExit(f"{config}: corner {entry.get('name', '?')} has no {missing}")
    if not table:
        raise SystemExit(f"{config}: no [[corner]] found")
    return table


def select(names, config=None):
    table = load(config) if config else LOCKED
    chosen = names.split(",") if names else list(table)
    unknown = [name for name in chosen if name not in table]
    if unknown:
        raise SystemExit(f"unknown corner {', '.join(unknown)}; known: {', '.join(table)}")
    return {name: table[name] for name in chosen}
