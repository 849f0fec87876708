import re
from pathlib import Path

import pytest

from mixvth import template
from mixvth.errors import BuildError
from mixvth.rules import Rule, RuleTable

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "templates"
TECH_LEFS = ROOT / "tests" / "cases" / "techlef"
TEMPLATES = ROOT / "templates"


# HELPERS

def small_table():
    values = {"poly.1a": 0.15, "poly.2": 0.21, "poly.8": 0.13, "li.1": 0.17}
    return RuleTable({name: Rule(name, "width", value, "um", ["poly"]) for name, value in values.items()})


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


@pytest.mark.parametrize("text", ["{poly.2} / 0", "{poly.2} / ({poly.8} - {poly.8})"], ids=["zero", "difference"])
def test_formula_dividing_by_zero_fails(text):
    where = "small.toml [device] diffusion_margin"
    with pytest.raises(BuildError, match=re.escape(f"{where}: formula {text!r} divides by zero")):
        template.evaluate(text, small_table(), where)


# KIT TEMPLATES

def test_row272_frame_in_nanometres(kit_table):
    frame = template.load_frame(TEMPLATES / "row272.toml", kit_table)
    assert (frame.height, frame.site_width, frame.tracks) == (2720, 460, 8)
    assert (frame.margin, frame.width_min, frame.length) == (235, 420, 150)
    assert (frame.n_bottom, frame.p_top) == (235, 2485)
    assert frame.hvtp_band and frame.hvtp_bottom == 1250 and frame.island_margin is None
    assert frame.select == template.Select(nsdm_top=1015, psdm_bottom=1355, overhang=190, npc_margin=100)
    assert frame.libraries == ("mv272", "mv272b")
    assert frame.track(7) == 2550


def test_row272_pin_rule_takes_the_kit_via(kit_table):
    frame = template.load_frame(TEMPLATES / "row272.toml", kit_table)
    assert frame.via == "L1M1_PR"
    assert frame.via_li1 == (-85, -85, 85, 85)
    assert frame.via_met1 == (-145, -115, 145, 115)
    assert (frame.input_crossings, frame.output_crossings, frame.signal_met1_tracks) == (1, 2, 1)


def test_track12_frame_loads(kit_table):
    frame = template.load_frame(TEMPLATES / "track12.toml", kit_table)
    assert (frame.height, frame.tracks, frame.site) == (4080, 12, "mv12t_site")
    assert not frame.hvtp_band and frame.island_margin == 190
    assert (frame.select.nsdm_top, frame.select.psdm_bottom) == (1695, 2375)
    assert frame.libraries == ("mv12t",)
    assert (frame.via, frame.via_met1) == ("L1M1_PR", (-145, -115, 145, 115))
    assert (frame.input_crossings, frame.output_crossings, frame.signal_met1_tracks) == (1, 2, 1)


# FRAME LIMITS
# Each pair is one edit at the limit, which loads, and one just past it, which fails.

@pytest.mark.parametrize("name, old, at_limit, past, message", [
    ("row272", 'length = "{poly.1a}"', "length = 0.15", "length = 0.145", "[device] length 0.145 um is under poly.1a (0.15 um)"),
    ("row272", "n_width_max = 0.65 ", "n_width_max = 0.42 ", "n_width_max = 0.415 ", "[device] n_width_max 0.415 um is under width_min"),
    ("row272", "n_width_max = 0.65 ", "n_width_max = 0.73 ", "n_width_max = 0.735 ", "an nfet of n_width_max reaches 0.97 um, within difftap.9 of the n-well edge at 1.305 um"),
    ("row272", "p_width_max = 1.0 ", "p_width_max = 1.0 ", "p_width_max = 1.005 ", "a pfet of p_width_max reaches down to 1.48 um, within difftap.8 of the n-well edge at 1.305 um"),
    ("track12", "nwell_bottom = 2.04", "nwell_bottom = 1.445", "nwell_bottom = 1.44", "the lowest pfet at 1.62 um is within lvtn.9 of the tallest nfet at 0.885 um"),
    ("track12", 'island_margin = "{hvtp.2} / 2"', "island_margin = 0.19", "island_margin = 0.185", "[implant] island_margin 0.185 um is under half of hvtp.2"),
    ("row272", "input_crossings = 1", "input_crossings = 1", "input_crossings = 0", "[pin_grid] input_crossings = 0 is not a whole number of at least 1"),
    ("row272", "output_crossings = 2", "output_crossings = 1", "output_crossings = 0", "[pin_grid] output_crossings = 0 is not a whole number of at least 1"),
    ("row272", "signal_met1_tracks = 1 ", "signal_met1_tracks = 0 ", "signal_met1_tracks = -1 ", "[pin_grid] signal_met1_tracks = -1 is not a whole number of at least 0"),
    ("track12", "signal_met1_tracks = 1", "signal_met1_tracks = 0", "signal_met1_tracks = -1", "[pin_grid] signal_met1_tracks = -1 is not a whole number of at least 0"),
], ids=[
    "length", "width-min", "nfet-at-nwell", "pfet-at-nwell", "lvtn9-gap", "island-margin",
    "input-crossings", "output-crossings", "signal-met1-tracks", "signal-met1-tracks-12",
])
def test_frame_limit(kit_table, edited, name, old, at_limit, past, message):
    template.load_frame(edited(TEMPLATES / f"{name}.toml", old, at_limit), kit_table)
    path = edited(TEMPLATES / f"{name}.toml", old, past)
    with pytest.raises(BuildError, match=re.escape(f"{path}: {message}")):
        template.load_frame(path, kit_table)


# BAD TEMPLATES

@pytest.mark.parametrize("name, old, new, message", [
    ("row272", "hvtp_full_width = true", 'hvtp_full_width = "true"', "[implant] hvtp_full_width = 'true' is not true or false"),
    ("row272", "hvtp_full_width = true", "hvtp_full_width = 1", "[implant] hvtp_full_width = 1 is not true or false"),
    ("track12", "hvtp_full_width = false", 'hvtp_full_width = "false"', "[implant] hvtp_full_width = 'false' is not true or false"),
    ("row272", "tracks = 8", 'tracks = "eight"', "[pin_grid] tracks = 'eight' is not a whole number of at least 1"),
    ("row272", "tracks = 8", "tracks = 8.9", "[pin_grid] tracks = 8.9 is not a whole number of at least 1"),
    ("row272", "tracks = 8", "tracks = 0", "[pin_grid] tracks = 0 is not a whole number of at least 1"),
    ("track12", "tracks = 12", "tracks = 11", "[row] height 4.08 um is not 11 tracks of 0.34 um"),
    ("row272", "nwell_bottom = 1.305", "nwell_bottom = 1.302", "[well] nwell_bottom = 1.302 um is off the 5 nm grid"),
    ("row272", "nwell_bottom = 1.305", "nwell_bottom = nan", "[well] nwell_bottom = nan is not a number"),
    ("row272", 'libraries = ["mv272", "mv272b"]', 'libraries = "mv272"', "[row] libraries = 'mv272' is not a list of names"),
    ("row272", "hvtp_bottom = 1.25 ", "hvtp_top = 1.25 ", "[implant] has no hvtp_bottom"),
    ("track12", "island_margin =", "margin =", "[implant] has no island_margin"),
    ("row272", 'diffusion_margin = "{poly.2} / 2 + {poly.8}"', 'diffusion_margin = "{poly.2} / (2 - 2)"', "[device] diffusion_margin: formula '{poly.2} / (2 - 2)' divides by zero"),
    ("row272", 'via = "L1M1_PR"\n', "", "[pin_grid] has no via"),
    ("row272", 'via = "L1M1_PR"', "via = 3", "[pin_grid] via = 3 is not a name"),
    ("row272", "tech_lef = ", "lef = ", "[pin_grid] has no tech_lef"),
    ("row272", "tech_lef = ", "tech_lef = 1 #", "[pin_grid] tech_lef = 1 is not a name"),
    ("row272", "input_crossings = 1\n", "", "[pin_grid] has no input_crossings"),
    ("row272", "output_crossings = 2\n", "", "[pin_grid] has no output_crossings"),
    ("row272", "signal_met1_tracks = 1 ", "", "[pin_grid] has no signal_met1_tracks"),
    ("row272", "output_crossings = 2", "output_crossings = 1.5", "[pin_grid] output_crossings = 1.5 is not a whole number of at least 1"),
    ("row272", "output_crossings = 2", 'output_crossings = "two"', "[pin_grid] output_crossings = 'two' is not a whole number of at least 1"),
    ("row272", "signal_met1_tracks = 1 ", "signal_met1_tracks = false ", "[pin_grid] signal_met1_tracks = False is not a whole number of at least 0"),
    ("track12", "input_crossings = 1", "input_crossings = 0", "[pin_grid] input_crossings = 0 is not a whole number of at least 1"),
], ids=[
    "flag-string", "flag-number", "flag-string-false", "tracks-word", "tracks-fraction", "tracks-zero",
    "height-not-tracks", "off-grid", "not-a-number", "libraries-string", "band-without-bottom",
    "islands-without-margin", "divide-by-zero", "via-missing", "via-number", "tech-lef-missing",
    "tech-lef-number", "input-crossings-missing", "output-crossings-missing", "signal-met1-tracks-missing",
    "output-crossings-fraction", "output-crossings-word", "signal-met1-tracks-boolean", "input-crossings-zero-12",
])
def test_bad_template_is_named(kit_table, edited, name, old, new, message):
    path = edited(TEMPLATES / f"{name}.toml", old, new)
    with pytest.raises(BuildError) as error:
        template.load_frame(path, kit_table)
    assert str(error.value).startswith(str(path))
    assert message in str(error.value)


# WHOLE NUMBERS

@pytest.mark.parametrize("value, least, passes", [
    (0, 0, True), (-1, 0, False), (1, 1, True), (0, 1, False), (2, 2, True), (1, 2, False),
], ids=["zero-of-0", "minus-one-of-0", "one-of-1", "zero-of-1", "two-of-2", "one-of-2"])
def test_count_takes_its_least(value, least, passes):
    loaded = template.Template(Path("small.toml"), {"pin_grid": {"tracks": value}})
    if passes:
        assert loaded.count("pin_grid", "tracks", least=least) == value
        return
    with pytest.raises(BuildError, match=re.escape(f"small.toml: [pin_grid] tracks = {value} is not a whole number of at least {least}")):
        loaded.count("pin_grid", "tracks", least=least)


def test_count_needs_one_unless_told():
    loaded = template.Template(Path("small.toml"), {"pin_grid": {"tracks": 0}})
    with pytest.raises(BuildError, match="is not a whole number of at least 1"):
        loaded.count("pin_grid", "tracks")


# ROUTER'S VIA

KIT_LEF = 'tech_lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"'


def test_tech_lef_takes_any_variable(kit_table, edited, monkeypatch):
    monkeypatch.setenv("MIXVTH_LEFS", str(TECH_LEFS))
    path = edited(TEMPLATES / "row272.toml", KIT_LEF, 'tech_lef = "$MIXVTH_LEFS/small.tlef"')
    path.write_text(path.read_text().replace('via = "L1M1_PR"', 'via = "L1M1_PR_R"'))
    frame = template.load_frame(path, kit_table)
    assert (frame.via, frame.via_li1, frame.via_met1) == ("L1M1_PR_R", (-85, -85, 85, 85), (-115, -145, 115, 145))


def test_unset_variable_in_tech_lef_names_the_template(kit_table, edited, monkeypatch):
    monkeypatch.delenv("MIXVTH_UNSET", raising=False)
    path = edited(TEMPLATES / "row272.toml", KIT_LEF, 'tech_lef = "$MIXVTH_UNSET/a.tlef"')
    with pytest.raises(BuildError, match=re.escape(f"{path} [pin_grid] tech_lef: MIXVTH_UNSET is not set")):
        template.load_frame(path, kit_table)


@pytest.mark.parametrize("lef, layer", [("no_met1.tlef", "met1"), ("no_li1.tlef", "li1")], ids=["no-met1", "no-li1"])
def test_via_without_a_layer_names_the_template(kit_table, edited, lef, layer):
    path = edited(TEMPLATES / "row272.toml", KIT_LEF, f'tech_lef = "{TECH_LEFS / lef}"')
    with pytest.raises(BuildError, match=re.escape(f"{path}: VIA L1M1_PR of the technology LEF has no {layer} rectangle")):
        template.load_frame(path, kit_table)


BAD_LEF_ENTRIES = {
    "via-not-in-lef": ('via = "L1M1_PR"', 'via = "L1M1_XX"', "has no VIA L1M1_XX"),
    "lef-not-found": (KIT_LEF, f'tech_lef = "{TECH_LEFS / "absent.tlef"}"', "technology LEF not found"),
    "garbled-lef": (KIT_LEF, f'tech_lef = "{TECH_LEFS / "second_rect.tlef"}"', "has a second or empty rectangle on li1"),
}


@pytest.mark.parametrize("name", list(BAD_LEF_ENTRIES))
def test_bad_lef_entry_is_refused(kit_table, edited, name):
    old, new, message = BAD_LEF_ENTRIES[name]
    with pytest.raises(BuildError, match=re.escape(message)):
        template.load_frame(edited(TEMPLATES / "row272.toml", old, new), kit_table)


@pytest.mark.parametrize("name", list(BAD_LEF_ENTRIES))
def test_bad_lef_entry_names_the_template(kit_table, edited, name):
    old, new, _ = BAD_LEF_ENTRIES[name]
    path = edited(TEMPLATES / "row272.toml", old, new)
    with pytest.raises(BuildError) as error:
        template.load_frame(path, kit_table)
    assert str(error.value).startswith(f"{path}")
    assert "[pin_grid]" in str(error.value)
