# ---------------------------------------------------------------------------
# test_check_tools.py  Set-up check of the tools, one by one
# ---------------------------------------------------------------------------
import pathlib
import shutil
import subprocess

import pytest

SCRIPT = pathlib.Path(__file__).parents[1] / "tools" / "check_tools.sh"
TOOLS = ("ngspice", "verilator", "iverilog", "vvp", "signoff", "magic", "netgen", "klayout", "yosys",
         "openroad")
BASH = shutil.which("bash")


def stubs(folder, leave_out=(), executable=True):
    """A PATH folder of stand-in executables, and a kit and flow folder."""
    path = folder / "bin"
    path.mkdir()
    for tool in TOOLS:
        if tool in leave_out:
            continue
        stub = path / tool
        stub.write_text("#!/bin/sh\nexit 0\n")
        stub.chmod(0o755 if executable else 0o644)
    (folder / "pdk" / "sky130A").mkdir(parents=True)
    (folder / "flow").mkdir()
    return {"PATH": str(path), "PDK_ROOT": str(folder / "pdk"), "FLOW_HOME": str(folder / "flow")}


def check(environment):
    return subprocess.run([BASH, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_every_tool_present_passes(tmp_path):
    result = check(stubs(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "missing" not in result.stdout + result.stderr


@pytest.mark.parametrize("tool", TOOLS)
def test_one_missing_tool_is_named(tmp_path, tool):
    result = check(stubs(tmp_path, leave_out=(tool,)))
    assert result.returncode != 0
    named = [line.split("missing ")[1] for line in result.stderr.splitlines() if "missing " in line]
    assert named == [tool]


def test_a_file_that_is_not_executable_is_missing(tmp_path):
    result = check(stubs(tmp_path, executable=False))
    assert result.returncode != 0
    assert "missing ngspice" in result.stderr


@pytest.mark.parametrize("variable, words", [("PDK_ROOT", "sky130A kit"), ("FLOW_HOME", "OpenROAD flow")])
def test_missing_kit_or_flow_is_named(tmp_path, variable, words):
    environment = stubs(tmp_path)
    del environment[variable]
    result = check(environment)
    assert result.returncode != 0
    assert words in result.stderr
