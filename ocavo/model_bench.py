# ---------------------------------------------------------------------------
# model_bench.py  Model bench: block runs, fit, model runs, figures
# ---------------------------------------------------------------------------
"""python3 -m ocavo.model_bench [--binary PATH] [--die]

Runs as signoff's command bench in $SIGNOFF_DIR: at one corner, or with
--die on one mismatch sample at 27, -40 and 85 C.
"""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

from ocavo import measure, model_fit, sndr
from ocavo.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
TONE_CYCLES = 819
MODEL_FIGURES = ("model_error_cross_mv", "model_error_straight_mv", "trim_code", "trim_ok", "residual_mv")
DIE_FIGURES = ("trim_code", "trim_ok", "residual_mv", "residual_cold_mv", "residual_hot_mv")
BLOCK_FIGURES = model_fit.STATIC_FIGURES + ("noise_uv",)

# the specification's trim temperature, then the two ends the code is kept at
TRIM_CELSIUS = 27
COLD_CELSIUS, HOT_CELSIUS = -40, 85


def emit(name, value):
    print(f"{name} = {value:.6g}")


def environment(names=("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                       "SIGNOFF_TEMP", "SIGNOFF_CORNER")):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    settings = {name: os.environ[name] for name in names}
    if os.environ.get("SIGNOFF_SEED"):
        settings["SIGNOFF_SEED"] = os.environ["SIGNOFF_SEED"]
    return settings


def label(celsius):
    return f"{celsius:g}"


# ---------------------------------------------------------------------------
# transistor runs
# ---------------------------------------------------------------------------

def write_deck(name, folder, settings, temperatures=()):
    text = (ROOT / "model" / f"{name}.sp").read_text()
    text = (text.replace("$SIGNOFF_HEADER", settings["SIGNOFF_HEADER"])
                .replace("$SIGNOFF_NETLIST", settings["SIGNOFF_NETLIST"])
                .replace("$TEMPERATURES", " ".join(label(celsius) for celsius in temperatures))
                .replace("$ROOT", str(ROOT)))
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def simulate(name, folder, settings, temperatures=()):
    deck = write_deck(name, folder, settings, temperatures)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "error" in text.lower():
        errors = [line for line in text.splitlines() if "error" in line.lower()]
        raise MeasureError(f"the {name} run failed (exit {result.returncode}): {' | '.join(errors[:3])}")
    return log


def block_sections(path, temperatures):
    """Printed figures of the block run, one dictionary a temperature.

    Each temperature's figures follow its own celsius line, in the order
    asked for, and every figure must be there exactly once.
    """
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"no simulator log {path} ({error})") from error
    sections, current = [], None
    for line in lines:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, text = match.groups()
        if name == "celsius":
            current = {"celsius": text}
            sections.append(current)
        elif name in BLOCK_FIGURES:
            if current is None:
                raise MeasureError(f"{path}: {name} printed ahead of any celsius line")
            if name in current:
                raise MeasureError(f"{path}: {name} printed twice at {current['celsius']} C")
            try:
                current[name] = float(text)
            except ValueError as error:
                raise MeasureError(f"{path}: unreadable figure line: {line}") from error
            if not math.isfinite(current[name]):
                raise MeasureError(f"{path}: non-finite figure: {line}")
    found = [section["celsius"] for section in sections]
    wanted = [label(celsius) for celsius in temperatures]
    if found != wanted:
        raise MeasureError(f"{path}: temperatures {found}, expected {wanted}")
    for section in sections:
        missing = [name for name in BLOCK_FIGURES if name not in section]
        if missing:
            raise MeasureError(f"{path}: no {', '.join(missing)} at {section['celsius']} C")
    return {float(section.pop("celsius")): section for section in sections}


# ---------------------------------------------------------------------------
# fit
# ---------------------------------------------------------------------------

def dynamic_parameters(folder, celsius, vdd):
    """Hold, loop and settling parameters from the block run's loop gain and
    half-scale step at one temperature."""
    tag = label(celsius)
    volts = measure.read_ac(folder / f"loop_v_{tag}.txt", ["return_p", "return_n", "forward_p", "forward_n"])
    amps = measure.read_ac(folder / f"loop_i_{tag}.txt", ["source_p", "source_n"])
    unity_ac, pole2 = model_fit.loop_poles(*model_fit.differential_loop_gain(volts, amps))

    record = measure.read_wrdata(folder / f"step_{tag}.txt", ["chop", "out", "held"])
    values = model_fit.hold_parameters(record)
    settling, _ = model_fit.fit_settling(record, vdd, pole2, unity_ac)
    values.update(settling)
    values["unity_ac_hz"] = unity_ac
    return values


def fit(figures, celsius, dynamic):
    """Model parameters at one temperature: its own operating points and
    noise, with the dynamic parameters given."""
    values = model_fit.static_parameters(figures)
    values.update(dynamic)
    values["plate_noise_v"] = figures["noise_uv"] * 1e-6
    values["noise_v"] = model_fit.sampled_noise_v(values["plate_noise_v"], values["hold_gain"], celsius)
    return values


def write_parameters(folder, name, values, settings, celsius):
    path = folder / name
    model_fit.write_parameters(path, values, [
        "Generated by python3 -m ocavo.model_bench, do not edit.",
        f"Corner {settings['SIGNOFF_CORNER']} at {label(celsius)} C, fitted to the bench's own block run",
        "with the extracted amplifier. noise_v is an estimate from .noise.",
    ])
    return path


# ---------------------------------------------------------------------------
# model runs
# ---------------------------------------------------------------------------

def run_model(binary, folder, arguments, names):
    binary = pathlib.Path(binary).resolve()
    if not binary.is_file():
        raise MeasureError(f"no model binary {binary} (make all builds it)")
    result = subprocess.run([str(binary)] + arguments, cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "MODEL DONE" not in result.stdout:
        raise MeasureError(f"the model run failed (exit {result.returncode}): {result.stdout[-300:]}")
    return measure.printed(folder / "model.log", names)


def record_sndr(path):
    return sndr.sndr_db(sndr.demodulate(*sndr.read_codes(path)), TONE_CYCLES)


# ---------------------------------------------------------------------------
# benches
# ---------------------------------------------------------------------------

def corner_bench(binary, settings):
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])
    celsius = float(settings["SIGNOFF_TEMP"])

    # the judged reversal first, then the block run that the fit reads
    simulate("step", folder, settings)
    block_log = simulate("blocks", folder, settings, [celsius])
    transistor = [error * 1e3 for error in model_fit.judged_errors(
        measure.read_wrdata(folder / "step.txt", ["chop", "out"]), vdd)]
    values = fit(block_sections(block_log, [celsius])[celsius], celsius, dynamic_parameters(folder, celsius, vdd))

    parameters = write_parameters(folder, "model.params", values, settings, celsius)
    trimmed, residual = folder / "trimmed.txt", folder / "residual.txt"
    figures = run_model(binary, folder, [f"+params={parameters}", f"+trimmed={trimmed}",
                                         f"+residual={residual}"], MODEL_FIGURES)
    model = [figures["model_error_cross_mv"], figures["model_error_straight_mv"]]

    emit_parameters(values)
    emit("transistor_error_mv", abs(measure.worst(transistor)))
    emit("model_error_mv", abs(measure.worst(model)))
    emit("settle_gap_mv", model_fit.settle_gap_mv(model, transistor))
    emit("trim_code", figures["trim_code"])
    emit("trim_ok", figures["trim_ok"])
    emit("residual_mv", figures["residual_mv"])
    emit("sndr_db", record_sndr(trimmed))
    emit("sndr_residual_db", record_sndr(residual))


def emit_parameters(values, suffix=""):
    emit(f"gain_dac{suffix}", values["gain_dac"])
    emit(f"hold_gain{suffix}", values["hold_gain"])
    emit(f"hold_offset{suffix}_mv", values["hold_offset_v"] * 1e3)
    emit(f"offset{suffix}_mv", values["offset_v"] * 1e3)
    emit(f"reversing{suffix}_mv", values["reversing_v"] * 1e3)
    emit(f"trim_step{suffix}_mv", values["trim_step_v"] * 1e3)
    emit(f"cell_step{suffix}_mv", values["cell_step_v"] * 1e3)
    emit(f"slew{suffix}_v_us", values["slew_v_s"] * 1e-6)
    emit(f"unity_ac{suffix}_mhz", values["unity_ac_hz"] * 1e-6)
    emit(f"unity{suffix}_mhz", values["unity_hz"] * 1e-6)
    emit(f"pole2{suffix}_mhz", values["pole2_hz"] * 1e-6)
    emit(f"feedthrough{suffix}", values["feedthrough"])
    emit(f"dead{suffix}_ns", values["dead_s"] * 1e9)
    emit(f"plate_noise_estimate{suffix}_uv", values["plate_noise_v"] * 1e6)
    emit(f"held_noise_estimate{suffix}_uv", values["noise_v"] * 1e6)


def die_bench(binary, settings):
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])
    if float(settings["SIGNOFF_TEMP"]) != TRIM_CELSIUS:
        raise MeasureError(f"a die is trimmed at {TRIM_CELSIUS} C, the corner is at {settings['SIGNOFF_TEMP']} C")
    temperatures = (TRIM_CELSIUS, COLD_CELSIUS, HOT_CELSIUS)

    block_log = simulate("blocks", folder, settings, temperatures)
    sections = block_sections(block_log, temperatures)
    files, values = {}, {}
    for celsius in temperatures:
        values[celsius] = fit(sections[celsius], celsius, dynamic_parameters(folder, celsius, vdd))
        files[celsius] = write_parameters(folder, f"model_{label(celsius)}.params", values[celsius],
                                          settings, celsius)

    records = {celsius: folder / f"die_{label(celsius)}.txt" for celsius in temperatures}
    figures = run_model(binary, folder, [
        "+mode=die",
        f"+params={files[TRIM_CELSIUS]}", f"+trimmed={records[TRIM_CELSIUS]}",
        f"+cold_params={files[COLD_CELSIUS]}", f"+cold={records[COLD_CELSIUS]}",
        f"+hot_params={files[HOT_CELSIUS]}", f"+hot={records[HOT_CELSIUS]}",
    ], DIE_FIGURES)

    residuals = {TRIM_CELSIUS: figures["residual_mv"], COLD_CELSIUS: figures["residual_cold_mv"],
                 HOT_CELSIUS: figures["residual_hot_mv"]}
    ratios = {}
    for celsius in temperatures:
        tag = label(celsius).replace("-", "m")
        emit_parameters(values[celsius], f"_{tag}")
        emit(f"residual_{tag}_mv", residuals[celsius])
        ratios[celsius] = record_sndr(records[celsius])
        emit(f"sndr_{tag}_db", ratios[celsius])
    emit("seed", float(settings["SIGNOFF_SEED"]))
    emit("trim_code", figures["trim_code"])
    emit("trim_ok", figures["trim_ok"])
    emit("sndr_db", worst_sndr(ratios))


def worst_sndr(ratios):
    """Lowest SNDR of the die's three temperatures."""
    if sorted(ratios) != sorted((TRIM_CELSIUS, COLD_CELSIUS, HOT_CELSIUS)):
        raise MeasureError(f"SNDR at {sorted(ratios)} C, expected {TRIM_CELSIUS}, {COLD_CELSIUS} and {HOT_CELSIUS} C")
    return min(ratios.values())


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--binary", default=str(ROOT / "build" / "model" / "model_tb"))
    parser.add_argument("--die", action="store_true", help="one mismatch sample, trimmed at 27 C")
    args = parser.parse_args(argv)
    try:
        settings = environment()
        if args.die:
            if "SIGNOFF_SEED" not in settings:
                raise MeasureError("a die needs a mismatch sample, and SIGNOFF_SEED is unset")
            die_bench(args.binary, settings)
        else:
            corner_bench(args.binary, settings)
    except MeasureError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
