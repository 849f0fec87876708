import os
import re
from pathlib import Path

import pytest

from mixvth import rules, template
from mixvth.errors import BuildError
from mixvth.rules import Rule, RuleTable

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "templates"
TEMPLATES = ROOT / "templates"


# HELPERS

def small_table():
    values = {"poly.1a": 0.15, "poly.2": 0.21, "poly.8": 0.13, "li.1": 0.17}
    return RuleTable({name: Rule(name, "width", value, "um", ["poly"]) for name, value in values.items()})


@pytest.fixture(scope="module")
def kit_table():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit cannot be read")
    tech = Path(root) / "sky130A/libs.tech"
    return rules.build_table(tech / "magic/sky130A.tech", tech / "klayout/drc/sky130A_mr.drc")


# FORMULAS

@pytest.mark.parametrize("text, expected", [
    ("{poly.2}", 0.21),
    ("{poly.2} / 2 + {poly.8}", 0.235),
    ("{poly.2} - {poly.8}", 0.08),
    ("{poly.8} - {poly.2}", -0.08),
    ("3 * {li.1}", 0.51),
    ("-{poly.8} + 1", 0.87),
    ("({poly.2} + {poly.8}) / 2", 0.17),
])
def test_formula_evaluates(text, expected):
    assert template.evaluate(text, small_table(), "test") == pytest.approx(expected)


def test_to_nm_rounds_to_whole_nanometres():
    assert template.to_nm(0.235) == 235
    assert template.to_nm(0.1 + 0.2) == 300
    assert template.to_nm(-0.13) == -130


@pytest.mark.parametrize("text", [
    pytest.param("{poly.2} + abs(-1)", id="call"),
    pytest.param("{poly.2}.real", id="attribute"),
    pytest.param("{poly.2} + width", id="name"),
    pytest.param("{poly.2} ** 2", id="power"),
    pytest.param("{poly.2} // 2", id="floor-division"),
    pytest.param("{poly.2} +", id="unfinished"),
    pytest.param("{poly.2} + _r0", id="placeholder-name"),
    pytest.param("{poly.2} + True", id="boolean"),
])
def test_formula_with_other_python_fails(text):
    where = "small.toml [device] length"
    with pytest.raises(BuildError) as error:
        template.evaluate(text, small_table(), where)
    assert where in str(error.value)
    assert repr(text) in str(error.value)


# LOADING

def test_small_template_loads():
    loaded = template.load(CASES / "small.toml", small_table())
    assert loaded.um("row", "height") == 2.72
    assert loaded.text("row", "site") == "unithd"
    assert loaded.nm("row", "rail_li1_width") == 170
    assert loaded.nm("device", "length") == 150
    assert loaded.nm("device", "diffusion_margin") == 235
    assert loaded.nm("device", "end_gap") == 290


def test_missing_key_names_file_and_key():
    loaded = template.load(CASES / "small.toml", small_table())
    with pytest.raises(BuildError, match=r"small\.toml: \[device\] has no width_min"):
        loaded.nm("device", "width_min")


def test_name_read_as_number_fails_naming_file_and_key():
    loaded = template.load(CASES / "small.toml", small_table())
    with pytest.raises(BuildError, match=r"small\.toml: \[row\] site"):
        loaded.nm("row", "site")


def test_unknown_rule_names_file_and_rule():
    path = CASES / "unknown_rule.toml"
    with pytest.raises(BuildError) as error:
        template.load(path, small_table())
    message = str(error.value)
    assert str(path) in message
    assert "[device] diffusion_margin" in message
    assert "rule poly.9 is not in the rule table" in message


def test_missing_template_names_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(BuildError, match=re.escape(f"{path}: template not found")):
        template.load(path, small_table())


def test_garbled_template_names_file():
    path = CASES / "garbled.toml"
    with pytest.raises(BuildError, match=re.escape(f"{path}: template does not parse")):
        template.load(path, small_table())


def test_template_not_in_utf8_names_file(tmp_path):
    path = tmp_path / "latin1.toml"
    path.write_bytes("[row]\nheight = 2.72  # \u00b5m\n".encode("latin-1"))
    with pytest.raises(BuildError, match=re.escape(f"{path}: template does not parse")):
        template.load(path, small_table())


# KIT TEMPLATES

def test_row272_diffusion_margin(kit_table):
    row272 = template.load(TEMPLATES / "row272.toml", kit_table)
    expected = kit_table.value("poly.2") / 2 + kit_table.value("poly.8")
    assert row272.um("device", "diffusion_margin") == pytest.approx(0.235)
    assert row272.um("device", "diffusion_margin") == pytest.approx(expected)


@pytest.mark.parametrize("name", ["row272", "track12"])
def test_height_is_whole_tracks(kit_table, name):
    loaded = template.load(TEMPLATES / f"{name}.toml", kit_table)
    tracks = loaded.um("pin_grid", "tracks")
    assert tracks * loaded.nm("pin_grid", "y_pitch") == loaded.nm("row", "height")


def test_track12_has_twelve_tracks(kit_table):
    track12 = template.load(TEMPLATES / "track12.toml", kit_table)
    assert track12.um("pin_grid", "tracks") == 12


# The three properties that the n-well comment of track12.toml claims.

@pytest.fixture(scope="module")
def track12(kit_table):
    loaded = template.load(TEMPLATES / "track12.toml", kit_table)
    values = {
        "margin": loaded.nm("device", "diffusion_margin"),
        "n_width": loaded.nm("device", "n_width_max"),
        "p_width": loaded.nm("device", "p_width_max"),
        "nwell_bottom": loaded.nm("well", "nwell_bottom"),
        "height": loaded.nm("row", "height"),
    }
    for rule in ("difftap.8", "difftap.9", "lvtn.9"):
        values[rule] = template.to_nm(kit_table.value(rule))
    return values


def test_track12_nfet_fits_below_nwell(track12):
    assert track12["margin"] + track12["n_width"] + track12["difftap.9"] <= track12["nwell_bottom"]


def test_track12_pfet_fits_above_nwell_bottom(track12):
    lowest = track12["nwell_bottom"] + track12["difftap.8"]
    assert lowest + track12["p_width"] + track12["margin"] <= track12["height"]


def test_track12_lowest_pfet_clears_tallest_nfet_by_lvtn_9(track12):
    nfet_top = track12["margin"] + track12["n_width"]
    pfet_bottom = track12["nwell_bottom"] + track12["difftap.8"]
    assert pfet_bottom - nfet_top > track12["lvtn.9"]
