# ---------------------------------------------------------------------------
# test_flow_figures.py  Known answers for the flow's slack and violations
# ---------------------------------------------------------------------------
import pytest

from ocavo import flow_figures
from ocavo.flow_figures import FlowReportError


def slack_log(corner, setup, hold):
    return (
        f"corner {corner} sky130_fd_sc_hd__{corner}.lib\n"
        "Startpoint: u_trim_search.sum[3]$_DFFE_PN0P_\n"
        f"           {setup:.4f}   slack (MET)\n"
        f"worst slack max {setup:.4f}\n"
        f"worst slack min {hold:.4f}\n"
    )


ROUTE_LOG = (
    "[INFO DRT-0199]   Number of violations = 14.\n"
    "[INFO DRT-0199]   Number of violations = 2.\n"
    "[INFO ANT-0002] Found {nets} net violations.\n"
    "[INFO ANT-0001] Found {pins} pin violations.\n"
)

DRC_REPORT = (
    "violation type: Short\n"
    "\tsrcs: net12 net40\n"
    "\tbbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met2\n"
    "violation type: Metal Spacing\n"
    "\tsrcs: net7 PIN/VPWR\n"
    "\tbbox = ( 5.0, 6.0 ) - ( 5.1, 6.2 ) on Layer met1\n"
)


def run(tmp_path, capsys, slow, fast, drc=DRC_REPORT, route=ROUTE_LOG.format(nets=1, pins=3)):
    paths = []
    for name, text in (("slow.log", slow), ("fast.log", fast)):
        if text is not None:
            (tmp_path / name).write_text(text)
        paths.append(str(tmp_path / name))
    (tmp_path / "drc.rpt").write_text(drc)
    (tmp_path / "route.log").write_text(route)
    status = flow_figures.main(["--slack", *paths, "--drc", str(tmp_path / "drc.rpt"),
                                "--route-log", str(tmp_path / "route.log")])
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return status, printed


# ---------------------------------------------------------------------------
# Worst of both corners, in both orders
# ---------------------------------------------------------------------------

def test_setup_from_slow_hold_from_fast(tmp_path, capsys):
    status, printed = run(tmp_path, capsys, slack_log("slow", 0.4210, 0.3000),
                          slack_log("fast", 2.1000, 0.0850))
    assert status == 0
    assert printed["setup_slack_ns"] == pytest.approx(0.4210)
    assert printed["hold_slack_ns"] == pytest.approx(0.0850)


def test_setup_from_fast_hold_from_slow(tmp_path, capsys):
    status, printed = run(tmp_path, capsys, slack_log("slow", 1.9000, 0.0620),
                          slack_log("fast", 0.7500, 0.2400))
    assert status == 0
    assert printed["setup_slack_ns"] == pytest.approx(0.7500)
    assert printed["hold_slack_ns"] == pytest.approx(0.0620)


def test_negative_slack_keeps_its_sign(tmp_path, capsys):
    status, printed = run(tmp_path, capsys, slack_log("slow", -1.2780, 0.3000),
                          slack_log("fast", 1.5000, -0.0150))
    assert status == 0
    assert printed["setup_slack_ns"] == pytest.approx(-1.2780)
    assert printed["hold_slack_ns"] == pytest.approx(-0.0150)


def test_corner_files_swapped_on_the_command_line(tmp_path, capsys):
    status, printed = run(tmp_path, capsys, slack_log("fast", 3.0, 0.04),
                          slack_log("slow", 0.2, 0.50))
    assert status == 0
    assert printed["setup_slack_ns"] == pytest.approx(0.2)
    assert printed["hold_slack_ns"] == pytest.approx(0.04)


# ---------------------------------------------------------------------------
# Violations
# ---------------------------------------------------------------------------

def test_violations_add_drc_and_antenna(tmp_path, capsys):
    status, printed = run(tmp_path, capsys, slack_log("slow", 1, 1), slack_log("fast", 1, 1))
    assert status == 0
    assert printed["violations"] == 2 + 3


def test_clean_route(tmp_path, capsys):
    route = ("[INFO DRT-0199]   Number of violations = 6.\n"
             "[INFO DRT-0199]   Number of violations = 0.\n"
             "[INFO ANT-0002] Found 0 net violations.\n"
             "[INFO ANT-0001] Found 0 pin violations.\n")
    status, printed = run(tmp_path, capsys, slack_log("slow", 1, 1), slack_log("fast", 1, 1),
                          drc="", route=route)
    assert status == 0
    assert printed["violations"] == 0


def test_drc_report_against_router_count(tmp_path, capsys):
    route = ROUTE_LOG.format(nets=0, pins=0).replace("= 2.", "= 0.")
    status, printed = run(tmp_path, capsys, slack_log("slow", 1, 1), slack_log("fast", 1, 1),
                          route=route)
    assert status != 0
    assert printed == {}


# ---------------------------------------------------------------------------
# Missing or garbled reports
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast", [
    (None, slack_log("fast", 1, 1)),
    (slack_log("slow", 1, 1), ""),
    (slack_log("slow", 1, 1), slack_log("fast", 1, 1).replace("worst slack min", "worst slak min")),
    (slack_log("slow", 1, 1), slack_log("fast", 1, 1).replace("1.0000\n", "n/a\n")),
    (slack_log("slow", 1, 1), slack_log("fast", 1, 1).replace("worst slack max 1.0000", "worst slack max INF")),
    (slack_log("slow", 1, 1), slack_log("slow", 1, 1)),
    (slack_log("slow", 1, 1), slack_log("fast", 1, 1).replace("corner fast", "corner")),
])
def test_bad_slack_report_fails(tmp_path, capsys, slow, fast):
    status, printed = run(tmp_path, capsys, slow, fast)
    assert status != 0
    assert printed == {}


@pytest.mark.parametrize("drc, route", [
    ("garbage\n", ROUTE_LOG.format(nets=0, pins=0)),
    (DRC_REPORT, "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"),
    (DRC_REPORT, "[INFO DRT-0199]   Number of violations = 2.\n"),
])
def test_bad_route_report_fails(tmp_path, capsys, drc, route):
    status, printed = run(tmp_path, capsys, slack_log("slow", 1, 1), slack_log("fast", 1, 1),
                          drc=drc, route=route)
    assert status != 0
    assert printed == {}


def test_missing_drc_report_fails(tmp_path, capsys):
    for name, text in (("slow.log", slack_log("slow", 1, 1)), ("fast.log", slack_log("fast", 1, 1))):
        (tmp_path / name).write_text(text)
    (tmp_path / "route.log").write_text(ROUTE_LOG.format(nets=0, pins=0))
    status = flow_figures.main(["--slack", str(tmp_path / "slow.log"), str(tmp_path / "fast.log"),
                                "--drc", str(tmp_path / "absent.rpt"),
                                "--route-log", str(tmp_path / "route.log")])
    assert status != 0
    assert capsys.readouterr().out == ""
