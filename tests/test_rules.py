import os
import re
import tomllib
from pathlib import Path

import pytest

from mixvth import cli, rules
from mixvth.rules import RuleError

CASES = Path(__file__).parent / "cases" / "rules"

# Values of the sky130A kit that the generators and the compactor rely on.
EXPECTED = {
    "poly.1a": 0.15, "poly.2": 0.21, "poly.4": 0.075, "poly.7": 0.25, "poly.8": 0.13,
    "difftap.1": 0.15, "difftap.3": 0.27, "difftap.8": 0.18, "difftap.9": 0.34,
    "difftap.10": 0.18, "difftap.11": 0.13,
    "licon.1": 0.17, "licon.2": 0.17, "licon.4": 0.09, "licon.5a": 0.04, "licon.5c": 0.06,
    "licon.6": 0.045, "licon.7": 0.12, "licon.8": 0.05, "licon.8a": 0.08,
    "licon.9+psdm.5a": 0.235, "licon.11": 0.055, "licon.14": 0.19,
    "li.1": 0.17, "li.3": 0.17, "li.5": 0.08, "li.6": 0.0561,
    "mcon.1": 0.17, "mcon.2": 0.19,
    "met1.1": 0.14, "met1.2": 0.14, "met1.4": 0.03, "met1.5": 0.06, "met1.6": 0.083,
    "nwell.1": 0.84, "nwell.2a": 1.27,
    "hvtp.1": 0.38, "hvtp.2": 0.38, "hvtp.4": 0.36,
    "lvtn.1a": 0.38, "lvtn.2": 0.38, "lvtn.3a": 0.36, "lvtn.3b": 0.415, "lvtn.9": 0.74,
    "npc.1": 0.27, "npc.2": 0.27, "nsdm.1": 0.38, "nsdm.2": 0.38, "psdm.1": 0.38, "psdm.2": 0.38,
    "nsd.10b": 0.07011, "psd.10b": 0.07011,
}

AREAS = ("li.6", "met1.6", "nsd.10b", "psd.10b")
GATE_RULES = ("hvtp.4", "lvtn.3a", "lvtn.3b", "lvtn.9")

EXPECTED_LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "nwell": (64, 20),
    "hvtp": (78, 44), "lvtn": (125, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "areaid.sc": (81, 4), "prbndry": (235, 4),
    "li1.label": (67, 5), "li1.pin": (67, 16), "met1.label": (68, 5), "met1.pin": (68, 16),
    "nwell.label": (64, 5), "nwell.pin": (64, 16), "pwell.label": (64, 59), "pwell.pin": (122, 16),
}


# HELPERS

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit cannot be read")
    return Path(root)


def kit_files():
    tech = kit_root() / "sky130A/libs.tech"
    return tech / "magic/sky130A.tech", tech / "klayout/drc/sky130A_mr.drc"


def excerpt_files():
    return CASES / "kit_excerpt.tech", CASES / "kit_excerpt.drc"


def synthetic_files():
    return CASES / "synthetic.tech", CASES / "synthetic.drc"


def variant(path, old, new, tmp_path):
    """Copy of a test input with one edit, which must apply exactly once."""
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} must occur once in {path.name}"
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new))
    return copy


def build_synthetic(tech=None, deck=None, required=("poly.1a",)):
    default_tech, default_deck = synthetic_files()
    return rules.build_table(tech or default_tech, deck or default_deck, required=required)


# KIT VALUES

@pytest.mark.parametrize("files", [kit_files, excerpt_files], ids=["kit", "excerpt"])
def test_poly_1a_from_both_sources(files):
    table = rules.build_table(*files())
    rule = table.rule("poly.1a")
    assert rule.value == pytest.approx(0.15)
    assert rule.unit == "um"
    assert rule.sources == pytest.approx({"magic": 0.15, "klayout": 0.15})


@pytest.mark.parametrize("files", [kit_files, excerpt_files], ids=["kit", "excerpt"])
def test_required_rules_have_kit_values(files):
    table = rules.build_table(*files())
    assert set(EXPECTED) == set(rules.REQUIRED_RULES)
    for name, value in EXPECTED.items():
        rule = table.rule(name)
        assert rule.value == pytest.approx(value, abs=1e-9), name
        assert rule.unit == ("um2" if name in AREAS else "um"), name
    assert table.rule("licon.1").kind == "width"
    for name in GATE_RULES:
        assert table.rule(name).kind == "gate_spacing"
        assert len(table.rule(name).layers) == 2


@pytest.mark.parametrize("files", [kit_files, excerpt_files], ids=["kit", "excerpt"])
def test_required_layers_have_kit_numbers(files):
    table = rules.build_table(*files())
    for name, number in EXPECTED_LAYERS.items():
        assert table.layer(name) == number, name


def test_lvt_gate_spacing_names_device_types():
    table = rules.build_table(*kit_files())
    lvt, hvt = table.rule("lvtn.9").layers
    assert "nfetlvt" in lvt.split(",")
    assert "pfethvt" in hvt.split(",")


def test_core_only_variant_does_not_override_periphery():
    # Magic poly.8 is 0.13 um, and 0.11 um for SRAM core transistors
    table = rules.build_table(*kit_files())
    assert table.value("poly.8") == pytest.approx(0.13)
    assert table.value("licon.11") == pytest.approx(0.055)


# MERGING TWO SOURCES

def test_magic_stricter_wins():
    rule = build_synthetic().rule("poly.2")
    assert rule.value == pytest.approx(0.25)
    assert rule.sources == pytest.approx({"magic": 0.25, "klayout": 0.21})


def test_klayout_stricter_wins():
    rule = build_synthetic().rule("li.3")
    assert rule.value == pytest.approx(0.2)
    assert rule.sources == pytest.approx({"magic": 0.17, "klayout": 0.2})


def test_stricter_wins_with_sources_swapped(tmp_path):
    tech = variant(CASES / "synthetic.tech", "allpoly allpoly 250", "allpoly allpoly 210", tmp_path)
    deck = variant(CASES / "synthetic.drc", "space(0.21,", "space(0.25,", tmp_path)
    rule = build_synthetic(tech=tech, deck=deck).rule("poly.2")
    assert rule.value == pytest.approx(0.25)
    assert rule.sources == pytest.approx({"magic": 0.21, "klayout": 0.25})


def test_name_with_two_meanings_is_kept_apart():
    table = build_synthetic()
    assert "li.7" not in table.rules
    assert table.rule("li.7@magic").kind == "width"
    assert table.rule("li.7@klayout").kind == "space"
    assert table.value("li.7@magic") == pytest.approx(0.29)
    assert table.value("li.7@klayout") == pytest.approx(0.14)


def test_area_in_square_micrometres():
    rule = build_synthetic().rule("li.6")
    assert rule.unit == "um2"
    assert rule.sources == pytest.approx({"magic": 0.0561, "klayout": 0.0561})


# BUILD STOPS

@pytest.mark.parametrize("which", ["tech", "deck"])
def test_missing_kit_file_is_named(which):
    tech, deck = kit_files()
    missing = kit_root() / "nokit/libs.tech"
    if which == "tech":
        tech = missing / "magic/sky130A.tech"
    else:
        deck = missing / "klayout/drc/sky130A_mr.drc"
    with pytest.raises(RuleError) as error:
        rules.build_table(tech, deck)
    assert str(tech if which == "tech" else deck) in str(error.value)


def test_command_line_names_missing_kit(monkeypatch, tmp_path, capsys):
    kit_root()
    monkeypatch.setenv("PDK", "nokit")
    assert cli.main(["rules", "--out", str(tmp_path / "rules.json")]) == 1
    message = capsys.readouterr().err
    assert "nokit/libs.tech/magic/sky130A.tech" in message
    assert not (tmp_path / "rules.json").exists()


def test_command_line_writes_table(tmp_path):
    kit_root()
    out = tmp_path / "rules.json"
    assert cli.main(["rules", "--out", str(out)]) == 0
    table = rules.load(out)
    assert all(name in table.rules for name in rules.REQUIRED_RULES)


@pytest.mark.parametrize("old, new, rule", [
    ("spacing allpoly allpoly 250 touching_ok", "spacing allpoly allpoly 25O touching_ok", "poly.2"),
    ("width li 170", "widht li 170", "li.1"),
])
def test_garbled_magic_line_is_named(tmp_path, old, new, rule):
    tech = variant(CASES / "synthetic.tech", old, new, tmp_path)
    with pytest.raises(RuleError) as error:
        build_synthetic(tech=tech)
    assert f"rule {rule}" in str(error.value)
    assert "synthetic.tech" in str(error.value)


@pytest.mark.parametrize("old, new, rule", [
    ("space(0.21, euclidian)", "space(0.21 euclidian)", "poly.2"),
    ("li.width(0.17, euclidian)", "li.widht(0.17, euclidian)", "li.1"),
    ("poly.not(areaid_ce).space", "poly.not(areaid_ce.space", "poly.2"),
])
def test_garbled_klayout_line_is_named(tmp_path, old, new, rule):
    deck = variant(CASES / "synthetic.drc", old, new, tmp_path)
    with pytest.raises(RuleError) as error:
        build_synthetic(deck=deck)
    assert f"rule {rule}" in str(error.value)
    assert "synthetic.drc" in str(error.value)


def test_missing_required_rule_is_named(tmp_path):
    line = ' overhang *poly allfetsstd,allfetsspecial 130 "poly overhang of transistor < %d (poly.8)"\n'
    tech = variant(CASES / "kit_excerpt.tech", line, "", tmp_path)
    with pytest.raises(RuleError) as error:
        rules.build_table(tech, CASES / "kit_excerpt.drc")
    assert re.search(r"required rules missing .*\bpoly\.8\b", str(error.value))


def test_missing_synthetic_rule_is_named():
    with pytest.raises(RuleError) as error:
        build_synthetic(required=("poly.1a", "met1.1"))
    assert "met1.1" in str(error.value)


def test_layer_disagreement_is_named(tmp_path):
    deck = variant(CASES / "synthetic.drc", "poly = polygons(66, 20)", "poly = polygons(66, 21)", tmp_path)
    with pytest.raises(RuleError) as error:
        build_synthetic(deck=deck)
    message = str(error.value)
    assert "layer poly" in message
    assert "66/20" in message and "66/21" in message


@pytest.mark.parametrize("old, new", [
    (" style drc\n scalefactor 10\n", " style drc\n scalefactor 1\n"),
    (" scalefactor 10 nanometers\n", " scalefactor 10 angstroms\n"),
])
def test_scale_error_fails_unit_check(tmp_path, old, new):
    tech = variant(CASES / "synthetic.tech", old, new, tmp_path)
    with pytest.raises(RuleError) as error:
        build_synthetic(tech=tech)
    assert "unit check failed: poly.1a" in str(error.value)


# TABLE FILE

def test_table_round_trip_is_stable(tmp_path):
    table = build_synthetic()
    first, second = tmp_path / "first.json", tmp_path / "second.json"
    table.write(first)
    rules.load(first).write(second)
    assert first.read_text() == second.read_text()
    assert rules.load(first).rule("poly.2") == table.rule("poly.2")
    assert rules.load(first).layer("li1.pin") == (67, 16)


def test_load_missing_table_names_file(tmp_path):
    path = tmp_path / "rules.json"
    with pytest.raises(RuleError) as error:
        rules.load(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("name", ["garbled_rules.json", "incomplete_rules.json"])
def test_load_garbled_table_names_file(name):
    with pytest.raises(RuleError) as error:
        rules.load(CASES / name)
    assert name in str(error.value)


def test_missing_rule_and_layer_lookups():
    table = build_synthetic()
    with pytest.raises(RuleError, match="rule poly.8 is missing from the rule table"):
        table.value("poly.8")
    with pytest.raises(RuleError, match="layer met3 is missing"):
        table.layer("met3")


# TEMPLATE HOOK

def test_template_with_unknown_rule_names_file_and_rule():
    path = CASES / "template_unknown_rule.toml"
    template = tomllib.loads(path.read_text())
    table = build_synthetic()
    found = {}
    with pytest.raises(RuleError) as error:
        for section, items in template.items():
            for key, text in items.items():
                for name in re.findall(r"\{([^{}]+)\}", str(text)):
                    found[name] = rules.resolve(table, name, f"{path.name}: {section}.{key}")
    assert found == pytest.approx({"poly.1a": 0.15, "poly.2": 0.25})
    assert str(error.value) == f"{path.name}: device.end_cap: rule poly.8 is not in the rule table"
