# ---------------------------------------------------------------------------
# model_bench.py  Model bench: transistor runs, fit, model runs, figures
# ---------------------------------------------------------------------------
"""python3 -m ocavo.model_bench [--binary PATH]

Runs as signoff's command bench at one corner, in $SIGNOFF_DIR.
"""
import argparse
import os
import pathlib
import subprocess
import sys

from ocavo import measure, model_fit, sndr
from ocavo.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ("step", "loop", "noise", "static")
TONE_CYCLES = 819
MODEL_FIGURES = ("model_error_cross_mv", "model_error_straight_mv", "trim_code", "trim_ok", "residual_mv")


def emit(name, value):
    print(f"{name} = {value:.6g}")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


# ---------------------------------------------------------------------------
# transistor runs
# ---------------------------------------------------------------------------

def write_deck(name, folder, settings):
    text = (ROOT / "model" / f"{name}.sp").read_text()
    text = (text.replace("$SIGNOFF_HEADER", settings["SIGNOFF_HEADER"])
                .replace("$SIGNOFF_NETLIST", settings["SIGNOFF_NETLIST"])
                .replace("$ROOT", str(ROOT)))
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def simulate(name, folder, settings):
    deck = write_deck(name, folder, settings)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "error" in text.lower():
        errors = [line for line in text.splitlines() if "error" in line.lower()]
        raise MeasureError(f"the {name} run failed (exit {result.returncode}): {' | '.join(errors[:3])}")
    return log


# The sign-off runs the corners side by side, one core each, so the decks of
# one corner run one after another.
def run_transistors(folder, settings):
    return {name: simulate(name, folder, settings) for name in DECKS}


# ---------------------------------------------------------------------------
# fit
# ---------------------------------------------------------------------------

def fit(folder, settings, logs):
    vdd = float(settings["SIGNOFF_VDD"])
    temperature = float(settings["SIGNOFF_TEMP"])

    values = model_fit.static_parameters(measure.printed(logs["static"], model_fit.STATIC_FIGURES))

    volts = measure.read_ac(folder / "loop_v.txt", ["return_p", "return_n", "forward_p", "forward_n"])
    amps = measure.read_ac(folder / "loop_i.txt", ["source_p", "source_n"])
    unity_ac, pole2 = model_fit.loop_poles(*model_fit.differential_loop_gain(volts, amps))

    record = measure.read_wrdata(folder / "step.txt", ["chop", "out", "held"])
    values.update(model_fit.hold_parameters(record))
    settling, steps = model_fit.fit_settling(record, vdd, pole2, unity_ac)
    values.update(settling)

    plate_noise = measure.printed(logs["noise"], ("noise_uv",))["noise_uv"] * 1e-6
    values["noise_v"] = model_fit.sampled_noise_v(plate_noise, values["hold_gain"], temperature)
    return values, steps, unity_ac, plate_noise


# ---------------------------------------------------------------------------
# model runs
# ---------------------------------------------------------------------------

def run_model(binary, folder, parameters):
    trimmed, residual = folder / "trimmed.txt", folder / "residual.txt"
    binary = pathlib.Path(binary).resolve()
    if not binary.is_file():
        raise MeasureError(f"no model binary {binary} (make all builds it)")
    result = subprocess.run([str(binary), f"+params={parameters}", f"+trimmed={trimmed}",
                             f"+residual={residual}"], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "MODEL DONE" not in result.stdout:
        raise MeasureError(f"the model run failed (exit {result.returncode}): {result.stdout[-300:]}")
    figures = measure.printed(folder / "model.log", MODEL_FIGURES)
    return figures, trimmed, residual


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--binary", default=str(ROOT / "build" / "model" / "model_tb"))
    args = parser.parse_args(argv)
    try:
        settings = environment()
        folder = pathlib.Path(settings["SIGNOFF_DIR"])
        logs = run_transistors(folder, settings)
        values, steps, unity_ac, plate_noise = fit(folder, settings, logs)

        parameters = folder / "model.params"
        model_fit.write_parameters(parameters, values, [
            "Generated by python3 -m ocavo.model_bench (make model), do not edit.",
            f"Corner {settings['SIGNOFF_CORNER']}, fitted to the bench's own transistor runs",
            "with the extracted amplifier. noise_v is an estimate from .noise.",
        ])
        figures, trimmed, residual = run_model(args.binary, folder, parameters)

        transistor = [step["at_40"] * 1e3 for step in steps]
        model = [figures["model_error_cross_mv"], figures["model_error_straight_mv"]]
        gaps = [m - t for m, t in zip(model, transistor)]

        emit("gain_dac", values["gain_dac"])
        emit("hold_gain", values["hold_gain"])
        emit("offset_mv", values["offset_v"] * 1e3)
        emit("reversing_mv", values["reversing_v"] * 1e3)
        emit("trim_step_mv", values["trim_step_v"] * 1e3)
        emit("cell_step_mv", values["cell_step_v"] * 1e3)
        emit("slew_v_us", values["slew_v_s"] * 1e-6)
        emit("unity_ac_mhz", unity_ac * 1e-6)
        emit("unity_mhz", values["unity_hz"] * 1e-6)
        emit("pole2_mhz", values["pole2_hz"] * 1e-6)
        emit("feedthrough", values["feedthrough"])
        emit("dead_ns", values["dead_s"] * 1e9)
        emit("plate_noise_estimate_uv", plate_noise * 1e6)
        emit("held_noise_estimate_uv", values["noise_v"] * 1e6)
        emit("transistor_error_mv", abs(measure.worst(transistor)))
        emit("model_error_mv", abs(measure.worst(model)))
        emit("settle_gap_mv", abs(measure.worst(gaps)))
        emit("trim_code", figures["trim_code"])
        emit("trim_ok", figures["trim_ok"])
        emit("residual_mv", figures["residual_mv"])
        emit("sndr_db", sndr.sndr_db(sndr.demodulate(*sndr.read_codes(trimmed)), TONE_CYCLES))
        emit("sndr_residual_db", sndr.sndr_db(sndr.demodulate(*sndr.read_codes(residual)), TONE_CYCLES))
    except MeasureError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
