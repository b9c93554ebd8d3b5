# ----------------------------------------------------------------------------
# test_corners.py  Tests of the block decks' corner handling
# ----------------------------------------------------------------------------

import pytest

import corners
import switch_corners

DECK = """title
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/chopper.spice
.param supply = 1.8
.temp 27
"""


@pytest.fixture
def kit_root(tmp_path, monkeypatch):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text("* kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path


def test_crossed_deck(kit_root):
    corner = corners.Corner("ss", -40, 1.89, "low", "high")
    text = switch_corners.corner_deck(DECK, corner)
    combined = kit_root / "sky130A" / "libs.tech" / "combined"
    assert f".lib {combined}/sky130.lib.spice ss\n" in text
    assert f".include {combined}/continuous/parameters_res_low.spice\n" in text
    assert f".include {combined}/continuous/parameters_cap_high.spice\n" in text
    assert ".param supply = 1.89\n" in text and ".temp -40\n" in text
    assert "$PDK_ROOT" not in text and "../../cells" not in text


def test_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit):
        corners.kit()


def test_corners_from_configuration(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[corner]]\nname = "ff_m40C_1v71"\nprocess = "ff"\nvdd = 1.71\ntemp = -40\n'
                      'res = "low"\ncap = "low"\n')
    assert corners.select(None, config) == {"ff_m40C_1v71": corners.Corner("ff", -40, 1.71, "low", "low")}
    with pytest.raises(SystemExit):
        corners.select("ff_85C_1v71", config)


def test_corner_without_supply_fails(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[corner]]\nname = "ff_m40C_1v71"\nprocess = "ff"\ntemp = -40\n')
    with pytest.raises(SystemExit):
        corners.load(config)


def test_locked_corners_by_default():
    assert list(corners.select(None)) == ["tt_27C_1v80", "ss_m40C_1v71", "ss_85C_1v71", "ff_85C_1v89"]
