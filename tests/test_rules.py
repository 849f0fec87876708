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
    "hvtp.1": 0.38, "hvtp.2": 0.38, "hvtp.3": 0.18, "hvtp.4": 0.36,
    "lvtn.1a": 0.38, "lvtn.2": 0.38, "lvtn.3a": 0.36, "lvtn.3b": 0.415, "lvtn.4b": 0.18, "lvtn.9": 0.74,
    "npc.1": 0.27, "npc.2": 0.27, "nsdm.1": 0.38, "nsdm.2": 0.38, "psdm.1": 0.38, "psdm.2": 0.38,
    "nsd.10b": 0.07011, "psd.10b": 0.07011,
}

AREAS = ("li.6", "met1.6", "nsd.10b", "psd.10b")
GATE_RULES = ("hvtp.4", "lvtn.3a", "lvtn.3b", "lvtn.9")
IMPLANT_ENCLOSURES = {"hvtp.3": ("HVTP", "hvtp"), "lvtn.4b": ("LVTN", "lvtn")}

EXPECTED_LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "nwell": (64, 20),
    "hvtp": (78, 44), "lvtn": (125, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "areaid.sc": (81, 4), "prbndry": (235, 4),
    "li1.label": (67, 5), "li1.pin": (67, 16), "met1.label": (68, 5), "met1.pin": (68, 16),
    "nwell.label": (64, 5), "nwell.pin": (64, 16), "pwell.label": (64, 59), "pwell.pin": (122, 16),
}

SYNTHETIC_TECH = CASES / "synthetic.tech"
SYNTHETIC_DECK = CASES / "synthetic.drc"

# met3 lines of the synthetic inputs, with the distance they give now; Magic
# distances there are in nanometres
MAGIC_MET3 = {
    "met3.1": (' width m3 {} "Metal3 width < %d (met3.1)"\n', "300"),
    "met3.11": (' maxwidth m3 {} "Metal3 width > %d (met3.11)"\n', "4000"),
}
DECK_MET3 = {
    "met3.1": ('m3.width({}, euclidian).output("met3.1", "met3.1 : min. met3 width : 0.3um")\n', "0.3"),
    "met3.11": ('m3.drc(width > {}).output("met3.11", "met3.11 : max. met3 width : 4.0um")\n', "4.0"),
}

DECK_POLY_2 = 'poly.not(areaid_ce).space(0.21, euclidian).output("poly.2", "poly.2 : min. poly spacing : 0.21um")'


# HELPERS

def excerpt_files():
    return CASES / "kit_excerpt.tech", CASES / "kit_excerpt.drc"


def variant(path, edits, tmp_path):
    """Copy of a test input with (old, new) edits, each of which must apply exactly once."""
    data = path.read_bytes()
    for old, new in edits:
        old = old.encode() if isinstance(old, str) else old
        new = new.encode() if isinstance(new, str) else new
        assert data.count(old) == 1, f"{old!r} must occur once in {path.name}"
        data = data.replace(old, new)
    copy = tmp_path / path.name
    copy.write_bytes(data)
    return copy


def line_of(path, text):
    """Number of the one line of a test input that holds text."""
    found = [number for number, line in enumerate(path.read_text().splitlines(), 1) if text in line]
    assert len(found) == 1, f"{text!r} must be on one line of {path.name}"
    return found[0]


def build_synthetic(tech=None, deck=None, required=("poly.1a",)):
    return rules.build_table(tech or SYNTHETIC_TECH, deck or SYNTHETIC_DECK, required=required)


def build_error(tech=None, deck=None):
    with pytest.raises(RuleError) as error:
        build_synthetic(tech=tech, deck=deck)
    return str(error.value)


# KIT FILES

def test_kit_files_default_to_sky130a(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    monkeypatch.delenv("PDK", raising=False)
    assert rules.kit_files() == (
        Path("/kits/sky130A/libs.tech/magic/sky130A.tech"),
        Path("/kits/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"),
    )


def test_kit_files_follow_pdk(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    monkeypatch.setenv("PDK", "sky130B")
    assert rules.kit_files() == (
        Path("/kits/sky130B/libs.tech/magic/sky130B.tech"),
        Path("/kits/sky130B/libs.tech/klayout/drc/sky130B_mr.drc"),
    )


def test_kit_files_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT is not set"):
        rules.kit_files()


# KIT VALUES

@pytest.mark.parametrize("files", [rules.kit_files, excerpt_files], ids=["kit", "excerpt"])
def test_poly_1a_from_both_sources(files):
    table = rules.build_table(*files())
    rule = table.rule("poly.1a")
    assert rule.value == pytest.approx(0.15)
    assert rule.unit == "um"
    assert rule.sources == pytest.approx({"magic": 0.15, "klayout": 0.15})


@pytest.mark.parametrize("files", [rules.kit_files, excerpt_files], ids=["kit", "excerpt"])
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


@pytest.mark.parametrize("files", [rules.kit_files, excerpt_files], ids=["kit", "excerpt"])
def test_required_layers_have_kit_numbers(files):
    table = rules.build_table(*files())
    for name, number in EXPECTED_LAYERS.items():
        assert table.layer(name) == number, name


@pytest.mark.parametrize("files", [rules.kit_files, excerpt_files], ids=["kit", "excerpt"])
def test_kit_grid_is_5_nm(files):
    assert rules.build_table(*files()).grid == pytest.approx(0.005)


@pytest.mark.parametrize("name, magic, klayout, kept", [
    ("cap2m.11", 1.34, 0.5, 1.34),
    ("capm.11", 1.34, 0.5, 1.34),
    ("met3.4", 0.025, 0.065, 0.065),
])
def test_kit_disagreements_off_drawn_layers_keep_stricter(name, magic, klayout, kept):
    rule = rules.build_table(*rules.kit_files()).rule(name)
    assert rule.value == pytest.approx(kept)
    assert rule.sources == pytest.approx({"magic": magic, "klayout": klayout})


def test_lvt_gate_spacing_names_device_types():
    table = rules.build_table(*rules.kit_files())
    lvt, hvt = table.rule("lvtn.9").layers
    assert "nfetlvt" in lvt.split(",")
    assert "pfethvt" in hvt.split(",")


def test_core_only_variant_does_not_override_periphery():
    # Magic poly.8 is 0.13 um, and 0.11 um for SRAM core transistors
    table = rules.build_table(*rules.kit_files())
    assert table.value("poly.8") == pytest.approx(0.13)
    assert table.value("licon.11") == pytest.approx(0.055)


# IMPLANT ENCLOSURES
# Magic has no DRC rule for them; its GDS output grows each hvt pfet and lvt
# nfet by the enclosure. The blocks of synthetic.tech, as written there:
IMPLANT_BLOCKS = {
    "HVTP": " layer HVTP pfethvt\n\tgrow 180\n\tcalma 78 44\n",
    "LVTN": " layer LVTN nfetlvt\n\tgrow 180\n\tcalma 125 44\n",
}


def implant_variant(tmp_path, layer, body):
    """synthetic.tech with the implant block of layer given another body between its type list and calma."""
    head, _, _ = IMPLANT_BLOCKS[layer].partition("\t")
    calma = IMPLANT_BLOCKS[layer].rpartition("\t")[2]
    return variant(SYNTHETIC_TECH, [(IMPLANT_BLOCKS[layer], head + body + "\t" + calma)], tmp_path)


def enclosure_of(tech, rule):
    return build_synthetic(tech=tech, required=("poly.1a", rule)).rule(rule)


@pytest.mark.parametrize("files", [rules.kit_files, excerpt_files], ids=["kit", "excerpt"])
@pytest.mark.parametrize("rule", IMPLANT_ENCLOSURES)
def test_implant_enclosure_comes_from_magic(files, rule):
    found = rules.build_table(*files()).rule(rule)
    assert found.kind == "enclosure"
    assert found.layers == [IMPLANT_ENCLOSURES[rule][1]]
    assert found.sources == pytest.approx({"magic": 0.18})


def test_implant_enclosures_agree_with_the_kits_other_deck():
    # Second source, read here only: sky130A.lydrc names both enclosures,
    # sky130A_mr.drc, which the table reads, names neither.
    deck = rules.kit_files()[1].with_name(f"{os.environ.get('PDK') or 'sky130A'}.lydrc")
    table = rules.build_table(*rules.kit_files())
    for rule in IMPLANT_ENCLOSURES:
        lines = [line for line in deck.read_text().splitlines() if f'.output("{rule}"' in line]
        assert lines, f"{deck} has no {rule} line"
        for line in lines:
            value = re.search(r"\.enclosing\(.*?,\s*(\d+(?:\.\d+)?)\s*,\s*euclidian\)", line)
            assert value, f"{rule} line of {deck} gives no enclosing distance: {line}"
            assert float(value.group(1)) == pytest.approx(table.value(rule), abs=1e-9), line


@pytest.mark.parametrize("rule", IMPLANT_ENCLOSURES)
def test_synthetic_implant_enclosure(rule):
    found = enclosure_of(SYNTHETIC_TECH, rule)
    assert found.value == pytest.approx(0.18)
    assert found.sources == pytest.approx({"magic": 0.18})


@pytest.mark.parametrize("rule", IMPLANT_ENCLOSURES)
@pytest.mark.parametrize("first, second, kept", [("180", "185", 0.18), ("185", "180", 0.185)])
def test_first_grow_is_the_enclosure(tmp_path, rule, first, second, kept):
    layer = IMPLANT_ENCLOSURES[rule][0]
    tech = implant_variant(tmp_path, layer, f"\tgrow {first}\n\tbridge 380 380\n\tgrow {second}\n")
    assert enclosure_of(tech, rule).value == pytest.approx(kept)


@pytest.mark.parametrize("rule", IMPLANT_ENCLOSURES)
def test_smallest_grow_passes(tmp_path, rule):
    tech = implant_variant(tmp_path, IMPLANT_ENCLOSURES[rule][0], "\tgrow 1\n")
    assert enclosure_of(tech, rule).value == pytest.approx(0.001)


def test_grow_counts_the_scalefactor_unit(tmp_path):
    tech = variant(SYNTHETIC_TECH, [
        (" scalefactor 10 nanometers\n gridlimit 5\n", " scalefactor 100 angstroms\n gridlimit 50\n"),
        (IMPLANT_BLOCKS["HVTP"], IMPLANT_BLOCKS["HVTP"].replace("grow 180", "grow 1800")),
    ], tmp_path)
    assert enclosure_of(tech, "hvtp.3").value == pytest.approx(0.18)


def test_implant_may_take_more_types_before_its_grow(tmp_path):
    tech = implant_variant(tmp_path, "HVTP", "\tor pfet\n\tgrow 180\n")
    assert enclosure_of(tech, "hvtp.3").value == pytest.approx(0.18)


@pytest.mark.parametrize("rule", IMPLANT_ENCLOSURES)
def test_implant_without_grow_is_named(tmp_path, rule):
    layer = IMPLANT_ENCLOSURES[rule][0]
    tech = implant_variant(tmp_path, layer, "")
    assert build_error(tech=tech) == f"{tech}: cifoutput layer {layer} has no grow, so {rule} cannot be read from it"


@pytest.mark.parametrize("rule", IMPLANT_ENCLOSURES)
@pytest.mark.parametrize("grow", ["grow", "grow 18O", "grow -180", "grow 0", "grow 0.18", "grow 180 90"],
                         ids=["no-value", "letter", "negative", "zero", "fraction", "two-values"])
def test_garbled_grow_is_named(tmp_path, rule, grow):
    layer = IMPLANT_ENCLOSURES[rule][0]
    tech = implant_variant(tmp_path, layer, f"\t{grow}\n")
    number = line_of(SYNTHETIC_TECH, f" layer {layer} ") + 1
    assert build_error(tech=tech) == (
        f"{tech} line {number}: grow of cifoutput layer {layer} is garbled ({grow!r}), "
        f"so {rule} cannot be read from it"
    )


@pytest.mark.parametrize("operation", ["shrink 10", "bloat-or pfethvt * 90", "and-not nfet", "grow-min 380"])
def test_operation_before_the_grow_is_named(tmp_path, operation):
    tech = implant_variant(tmp_path, "LVTN", f"\t{operation}\n\tgrow 180\n")
    number = line_of(SYNTHETIC_TECH, " layer LVTN ") + 1
    assert build_error(tech=tech) == (
        f"{tech} line {number}: cifoutput layer LVTN has {operation.split()[0]} before its first grow, "
        "so lvtn.4b cannot be read from it"
    )


@pytest.mark.parametrize("rule, device, other", [("hvtp.3", "pfethvt", "pfet"), ("lvtn.4b", "nfetlvt", "nfet")])
def test_implant_not_drawn_from_its_device_is_named(tmp_path, rule, device, other):
    layer = IMPLANT_ENCLOSURES[rule][0]
    block = IMPLANT_BLOCKS[layer]
    tech = variant(SYNTHETIC_TECH, [(block, block.replace(device, other))], tmp_path)
    assert build_error(tech=tech) == (
        f"{tech}: cifoutput layer {layer} is not drawn from {device}, so {rule} cannot be read from it"
    )


def test_implant_layer_missing_from_magic_misses_its_rule(tmp_path):
    tech = variant(SYNTHETIC_TECH, [(IMPLANT_BLOCKS["HVTP"] + "\n", "")], tmp_path)
    with pytest.raises(RuleError) as error:
        build_synthetic(tech=tech, required=("poly.1a", "hvtp.3"))
    assert re.search(r"required rules missing .*: hvtp\.3$", str(error.value))


@pytest.mark.parametrize("distance, fails", [("0.18", False), ("0.185", True)])
def test_deck_enclosure_is_held_to_magics(tmp_path, distance, fails):
    line = f'hvtp.enclosing(diff.and(poly), {distance}, euclidian).output("hvtp.3", "hvtp.3 : enclosure")\n'
    deck = variant(SYNTHETIC_DECK, [(DECK_POLY_2 + "\n", DECK_POLY_2 + "\n" + line)], tmp_path)
    if fails:
        magic_line = line_of(SYNTHETIC_TECH, " layer HVTP ") + 1
        deck_line = line_of(SYNTHETIC_DECK, '"poly.2"') + 1
        assert build_error(deck=deck) == (
            f"rule hvtp.3 on diff, hvtp disagrees: {SYNTHETIC_TECH} line {magic_line} gives 0.18 um, "
            f"{deck} line {deck_line} gives 0.185 um"
        )
    else:
        assert build_synthetic(deck=deck).rule("hvtp.3").sources == pytest.approx({"magic": 0.18, "klayout": 0.18})


# MERGING TWO SOURCES

@pytest.mark.parametrize("name, magic_edit, deck_edit, kept, sources", [
    ("met3.1", (" width m3 300 ", " width m3 350 "), None,
     0.35, {"magic": 0.35, "klayout": 0.3}),
    ("met3.1", None, ("m3.width(0.3,", "m3.width(0.35,"),
     0.35, {"magic": 0.3, "klayout": 0.35}),
    ("met3.11", (" maxwidth m3 4000 ", " maxwidth m3 3000 "), None,
     3.0, {"magic": 3.0, "klayout": 4.0}),
    ("met3.11", None, ("drc(width > 4.0)", "drc(width > 3.0)"),
     3.0, {"magic": 4.0, "klayout": 3.0}),
], ids=["minimum-magic-stricter", "minimum-deck-stricter", "maximum-magic-smaller", "maximum-deck-smaller"])
def test_stricter_of_two_sources_is_kept(tmp_path, name, magic_edit, deck_edit, kept, sources):
    tech = variant(SYNTHETIC_TECH, [magic_edit], tmp_path) if magic_edit else None
    deck = variant(SYNTHETIC_DECK, [deck_edit], tmp_path) if deck_edit else None
    rule = build_synthetic(tech=tech, deck=deck).rule(name)
    assert rule.value == pytest.approx(kept)
    assert rule.sources == pytest.approx(sources)


@pytest.mark.parametrize("source, name, first, second, kept", [
    ("magic", "met3.1", "300", "350", 0.35),
    ("magic", "met3.1", "350", "300", 0.35),
    ("magic", "met3.11", "3000", "4000", 3.0),
    ("magic", "met3.11", "4000", "3000", 3.0),
    ("klayout", "met3.1", "0.3", "0.35", 0.35),
    ("klayout", "met3.1", "0.35", "0.3", 0.35),
    ("klayout", "met3.11", "3.0", "4.0", 3.0),
    ("klayout", "met3.11", "4.0", "3.0", 3.0),
])
def test_stricter_of_two_lines_in_one_source_is_kept(tmp_path, source, name, first, second, kept):
    magic, magic_now = MAGIC_MET3[name]
    deck, deck_now = DECK_MET3[name]
    if source == "magic":
        tech_edit = (magic.format(magic_now), magic.format(first) + magic.format(second))
        deck_edit = (deck.format(deck_now), "")
    else:
        tech_edit = (magic.format(magic_now), "")
        deck_edit = (deck.format(deck_now), deck.format(first) + deck.format(second))
    tech = variant(SYNTHETIC_TECH, [tech_edit], tmp_path)
    deck = variant(SYNTHETIC_DECK, [deck_edit], tmp_path)
    rule = build_synthetic(tech=tech, deck=deck).rule(name)
    assert rule.value == pytest.approx(kept)
    assert rule.sources == pytest.approx({source: kept})


def test_drawn_layer_rule_given_equal_passes():
    rule = build_synthetic().rule("poly.2")
    assert rule.value == pytest.approx(0.21)
    assert rule.sources == pytest.approx({"magic": 0.21, "klayout": 0.21})


@pytest.mark.parametrize("magic_edit, deck_edit, magic_um, deck_um", [
    (("allpoly allpoly 210", "allpoly allpoly 250"), None, "0.25", "0.21"),
    (None, ("space(0.21,", "space(0.25,"), "0.21", "0.25"),
], ids=["magic-larger", "deck-larger"])
def test_drawn_layer_rule_given_unequal_fails(tmp_path, magic_edit, deck_edit, magic_um, deck_um):
    tech = variant(SYNTHETIC_TECH, [magic_edit], tmp_path) if magic_edit else SYNTHETIC_TECH
    deck = variant(SYNTHETIC_DECK, [deck_edit], tmp_path) if deck_edit else SYNTHETIC_DECK
    message = build_error(tech=tech, deck=deck)
    magic_line = line_of(SYNTHETIC_TECH, "(poly.2)")
    deck_line = line_of(SYNTHETIC_DECK, '"poly.2"')
    assert message == (
        f"rule poly.2 on poly disagrees: {tech} line {magic_line} gives {magic_um} um, "
        f"{deck} line {deck_line} gives {deck_um} um"
    )


def test_disagreement_names_the_line_of_the_stricter_value(tmp_path):
    line = ' spacing allpoly allpoly 210 touching_ok "poly spacing < %d (poly.2)"\n'
    tech = variant(SYNTHETIC_TECH, [(line, line + line.replace(" 210 ", " 250 "))], tmp_path)
    magic_line = line_of(SYNTHETIC_TECH, "(poly.2)") + 1
    assert f"{tech} line {magic_line} gives 0.25 um" in build_error(tech=tech)


def test_disagreement_on_a_rule_named_after_a_drawn_layer_fails(tmp_path):
    # the deck measures li.1 on a layer that it does not name
    deck = variant(SYNTHETIC_DECK, [("li.width(0.17, euclidian)", "input(67, 99).width(0.2, euclidian)")], tmp_path)
    assert "rule li.1 on li1 disagrees" in build_error(deck=deck)


def test_drc_scale_error_shows_as_disagreement(tmp_path):
    tech = variant(SYNTHETIC_TECH, [(" style drc\n scalefactor 10\n", " style drc\n scalefactor 1\n")], tmp_path)
    message = build_error(tech=tech)
    assert re.search(r"rule poly\.1a on poly disagrees: .*synthetic\.tech line \d+ gives 1\.5 um, "
                     r".*synthetic\.drc line \d+ gives 0\.15 um", message)
    assert re.search(r"rule li\.1 on li1 disagrees: .* gives 1\.7 um, .* gives 0\.17 um", message)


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


# MANUFACTURING GRID

def test_grid_given_equal_passes():
    assert build_synthetic().grid == pytest.approx(0.005)


def test_grid_comes_from_the_gdsii_style(tmp_path):
    other = " scalefactor 1 nanometers\n gridlimit 1\n"
    tech = variant(SYNTHETIC_TECH, [
        ("style gdsii\n", f"style drc\n{other}\nstyle gdsii\n"),
        (" layer MET3 m3\n\tcalma 70 20\n", f" layer MET3 m3\n\tcalma 70 20\n\nstyle lef\n{other}"),
    ], tmp_path)
    assert build_synthetic(tech=tech).grid == pytest.approx(0.005)


@pytest.mark.parametrize("tech_edits, deck_edits, magic_text, deck_text", [
    ([(" gridlimit 5\n", " gridlimit 10\n")], [],
     "line 10 (gridlimit 10 nanometers) gives 0.01 um", "line 32 (ongrid 0.005) gives 0.005 um"),
    ([(" scalefactor 10 nanometers\n", " scalefactor 100 angstroms\n")], [],
     "line 10 (gridlimit 5 angstroms) gives 0.0005 um", "line 32 (ongrid 0.005) gives 0.005 um"),
    ([], [("poly.ongrid(0.005)", "poly.ongrid(0.01)"), ("m3.ongrid(0.005)", "m3.ongrid(0.01)")],
     "line 10 (gridlimit 5 nanometers) gives 0.005 um", "line 32 (ongrid 0.01) gives 0.01 um"),
], ids=["gridlimit", "magic-unit", "ongrid"])
def test_grid_given_unequal_fails(tmp_path, tech_edits, deck_edits, magic_text, deck_text):
    tech = variant(SYNTHETIC_TECH, tech_edits, tmp_path) if tech_edits else SYNTHETIC_TECH
    deck = variant(SYNTHETIC_DECK, deck_edits, tmp_path) if deck_edits else SYNTHETIC_DECK
    assert build_error(tech=tech, deck=deck) == (
        f"manufacturing grid disagrees: {tech} {magic_text}, {deck} {deck_text}"
    )


def test_ongrid_calls_that_disagree_fail(tmp_path):
    deck = variant(SYNTHETIC_DECK, [("m3.ongrid(0.005)", "m3.ongrid(0.01)")], tmp_path)
    assert build_error(deck=deck) == (
        f"ongrid() calls disagree: {deck} line 32 (ongrid 0.005) gives 0.005 um, "
        f"{deck} line 33 (ongrid 0.01) gives 0.01 um"
    )


def test_grid_missing_from_magic_fails(tmp_path):
    tech = variant(SYNTHETIC_TECH, [(" gridlimit 5\n", "")], tmp_path)
    assert build_error(tech=tech) == f"{tech}: cifoutput style gdsii has no gridlimit, so the grid is unknown"


def test_grid_missing_from_deck_fails(tmp_path):
    deck = variant(SYNTHETIC_DECK, [
        ('poly.ongrid(0.005).output("poly_OFFGRID", "x.1b : OFFGRID vertex on poly")\n', ""),
        ('m3.ongrid(0.005).output("m3_OFFGRID", "x.1b : OFFGRID vertex on m3")\n', ""),
    ], tmp_path)
    assert build_error(deck=deck) == f"{deck}: no ongrid() call, so the grid is unknown"


@pytest.mark.parametrize("old, new, message", [
    (" gridlimit 5\n", " gridlimit\n", "line 10: gridlimit has no value"),
    (" gridlimit 5\n", " gridlimit 0\n", "line 10: gridlimit '0' is not a positive number"),
    (" gridlimit 5\n", " gridlimit five\n", "line 10: gridlimit 'five' is not a positive number"),
])
def test_garbled_gridlimit_is_named(tmp_path, old, new, message):
    tech = variant(SYNTHETIC_TECH, [(old, new)], tmp_path)
    assert build_error(tech=tech) == f"{tech} {message}"


@pytest.mark.parametrize("value", ["fine", "0"])
def test_garbled_ongrid_is_named(tmp_path, value):
    deck = variant(SYNTHETIC_DECK, [("m3.ongrid(0.005)", f"m3.ongrid({value})")], tmp_path)
    assert build_error(deck=deck) == f"{deck} line 33: ongrid({value}) is not a positive number"


# BUILD STOPS

@pytest.mark.parametrize("which", ["tech", "deck"])
def test_missing_kit_file_is_named(which, tmp_path):
    tech, deck = rules.kit_files()
    missing = tmp_path / "nokit" / ("sky130A.tech" if which == "tech" else "sky130A_mr.drc")
    if which == "tech":
        tech = missing
    else:
        deck = missing
    with pytest.raises(RuleError) as error:
        rules.build_table(tech, deck)
    assert str(missing) in str(error.value)


def test_command_line_names_missing_kit(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK", "nokit")
    tech, _ = rules.kit_files()
    assert cli.main(["rules", "--out", str(tmp_path / "rules.json")]) == 1
    assert str(tech) in capsys.readouterr().err
    assert not (tmp_path / "rules.json").exists()


def test_command_line_writes_table(tmp_path):
    out = tmp_path / "rules.json"
    assert cli.main(["rules", "--out", str(out)]) == 0
    table = rules.load(out)
    assert all(name in table.rules for name in rules.REQUIRED_RULES)
    assert table.grid == pytest.approx(0.005)


def test_command_line_writes_nothing_on_disagreement(tmp_path, capsys):
    tech = variant(SYNTHETIC_TECH, [("allpoly allpoly 210", "allpoly allpoly 250")], tmp_path)
    out = tmp_path / "rules.json"
    assert cli.main(["rules", "--tech", str(tech), "--deck", str(SYNTHETIC_DECK), "--out", str(out)]) == 1
    assert "rule poly.2 on poly disagrees" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("old, new, message", [
    (" scalefactor 10 nanometers\n", " scalefactor\n", "line 9: scalefactor has no value"),
    (" style drc\n scalefactor 10\n", " style drc\n scalefactor\n", "line 104: scalefactor has no value"),
    (" style drc\n scalefactor 10\n", " style drc\n scalefactor 1O\n",
     "line 104: scalefactor '1O' is not a positive number"),
], ids=["cifoutput", "drc", "drc-letter"])
def test_garbled_magic_scalefactor_is_named(tmp_path, old, new, message):
    tech = variant(SYNTHETIC_TECH, [(old, new)], tmp_path)
    assert build_error(tech=tech) == f"{tech} {message}"


@pytest.mark.parametrize("tech, deck, path, message", [
    ("latin1.tech", "synthetic.drc", "latin1.tech", "line 7: byte 0xb5 at offset 72 is not UTF-8"),
    ("synthetic.tech", "latin1.drc", "latin1.drc", "line 2: byte 0xb5 at offset 103 is not UTF-8"),
], ids=["tech", "deck"])
def test_non_utf8_kit_file_is_named(tech, deck, path, message):
    assert build_error(tech=CASES / tech, deck=CASES / deck) == f"{CASES / path} {message}"


@pytest.mark.parametrize("old, new, rule", [
    ("spacing allpoly allpoly 210 touching_ok", "spacing allpoly allpoly 21O touching_ok", "poly.2"),
    ("width li 170", "widht li 170", "li.1"),
])
def test_garbled_magic_line_is_named(tmp_path, old, new, rule):
    tech = variant(SYNTHETIC_TECH, [(old, new)], tmp_path)
    message = build_error(tech=tech)
    assert f"rule {rule}" in message
    assert "synthetic.tech" in message


@pytest.mark.parametrize("old, new, rule", [
    ("space(0.21, euclidian)", "space(0.21 euclidian)", "poly.2"),
    ("li.width(0.17, euclidian)", "li.widht(0.17, euclidian)", "li.1"),
    ("poly.not(areaid_ce).space", "poly.not(areaid_ce.space", "poly.2"),
])
def test_garbled_klayout_line_is_named(tmp_path, old, new, rule):
    deck = variant(SYNTHETIC_DECK, [(old, new)], tmp_path)
    message = build_error(deck=deck)
    assert f"rule {rule}" in message
    assert "synthetic.drc" in message


@pytest.mark.parametrize("garbled", [
    DECK_POLY_2.replace("not(areaid_ce)", "not(areaid_ce").replace(".output(", ".outpt("),
    DECK_POLY_2.replace('output("poly.2"', 'output(poly.2"'),
    DECK_POLY_2.replace('0.21um")', '0.21um)'),
    DECK_POLY_2.replace('"poly.2",', '"poly.2,'),
    DECK_POLY_2.replace(".output(", ".outpt("),
    DECK_POLY_2.replace(".output(", " + output("),
    DECK_POLY_2.replace('.output("poly.2", ', '.output "poly.2", '),
], ids=["bracket-and-method", "opening-quote", "closing-quote", "quote-in-name", "misspelt", "operator", "no-bracket"])
def test_garbled_statement_before_good_one_names_itself(tmp_path, garbled):
    deck = variant(SYNTHETIC_DECK, [(DECK_POLY_2, garbled)], tmp_path)
    message = build_error(deck=deck)
    line = line_of(SYNTHETIC_DECK, '"poly.2"')
    assert message.startswith(f"{deck} line {line}: cannot parse rule poly.2 on poly (")
    assert "li.1" not in message


@pytest.mark.parametrize("old, new, rule, reason", [
    ("poly.not(areaid_ce).space(0.21, euclidian)", "poly.not(areaid_ce).space()", "poly.2", "space() has no distance"),
    ("m3.space(0.3, euclidian)", "m3.space()", "met3.2", "space() has no distance"),
    ("li.width(0.17, euclidian)", "li.width", "li.1", "width() has no distance"),
    ("m3.space(0.3, euclidian)", "m3.separation(m2)", "met3.2", "separation() has a layer but no distance"),
], ids=["drawn-layer", "other-layer", "no-brackets", "separation"])
def test_measure_without_distance_is_named(tmp_path, old, new, rule, reason):
    deck = variant(SYNTHETIC_DECK, [(old, new)], tmp_path)
    line = line_of(SYNTHETIC_DECK, f'"{rule}"')
    assert build_error(deck=deck) == f"{deck} line {line}: rule {rule}: {reason}"


def test_missing_required_rule_is_named(tmp_path):
    line = ' overhang *poly allfetsstd,allfetsspecial 130 "poly overhang of transistor < %d (poly.8)"\n'
    tech = variant(CASES / "kit_excerpt.tech", [(line, "")], tmp_path)
    with pytest.raises(RuleError) as error:
        rules.build_table(tech, CASES / "kit_excerpt.drc")
    assert re.search(r"required rules missing .*\bpoly\.8\b", str(error.value))


def test_missing_synthetic_rule_is_named():
    with pytest.raises(RuleError) as error:
        build_synthetic(required=("poly.1a", "met1.1"))
    assert "met1.1" in str(error.value)


def test_layer_disagreement_is_named(tmp_path):
    deck = variant(SYNTHETIC_DECK, [("poly = polygons(66, 20)", "poly = polygons(66, 21)")], tmp_path)
    message = build_error(deck=deck)
    assert "layer poly" in message
    assert "66/20" in message and "66/21" in message


# TABLE FILE

def test_table_round_trip_is_stable(tmp_path):
    table = build_synthetic()
    first, second = tmp_path / "first.json", tmp_path / "second.json"
    table.write(first)
    rules.load(first).write(second)
    assert first.read_text() == second.read_text()
    assert rules.load(first).rule("poly.2") == table.rule("poly.2")
    assert rules.load(first).layer("li1.pin") == (67, 16)
    assert rules.load(first).grid == 0.005


def test_table_without_grid_is_not_written(tmp_path):
    table = build_synthetic()
    path = tmp_path / "rules.json"
    with pytest.raises(RuleError, match="rule table has no manufacturing grid"):
        rules.RuleTable(table.rules, table.layers, table.sources).write(path)
    assert not path.exists()


def test_load_small_table():
    table = rules.load(CASES / "small_rules.json")
    assert table.grid == 0.005
    assert table.value("poly.1a") == 0.15


def test_grid_is_read_from_the_table(tmp_path):
    path = variant(CASES / "small_rules.json", [('"grid": 0.005,', '"grid": 0.0025,')], tmp_path)
    assert rules.load(path).grid == 0.0025


def test_grid_is_written_to_the_table(tmp_path):
    table = rules.load(CASES / "small_rules.json")
    path = tmp_path / "rules.json"
    rules.RuleTable(table.rules, table.layers, table.sources, grid=0.01).write(path)
    assert '"grid": 0.01,' in path.read_text()


@pytest.mark.parametrize("new, message", [
    ("", "rule table has no grid"),
    ('"grid": 0,\n', "grid 0 is not a positive length in um"),
    ('"grid": -0.005,\n', "grid -0.005 is not a positive length in um"),
    ('"grid": "0.005",\n', 'grid "0.005" is not a positive length in um'),
    ('"grid": true,\n', "grid true is not a positive length in um"),
    ('"grid": null,\n', "grid null is not a positive length in um"),
], ids=["missing", "zero", "negative", "text", "boolean", "null"])
def test_load_table_with_bad_grid_names_file_and_value(tmp_path, new, message):
    path = variant(CASES / "small_rules.json", [('"grid": 0.005,\n', new)], tmp_path)
    with pytest.raises(RuleError) as error:
        rules.load(path)
    assert str(error.value).startswith(f"{path}: {message}")


def test_load_non_utf8_table_names_file_and_byte():
    path = CASES / "latin1_rules.json"
    with pytest.raises(RuleError) as error:
        rules.load(path)
    assert str(error.value) == f"{path} line 20: byte 0xb5 at offset 287 is not UTF-8"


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
    with pytest.raises(RuleError, match="layer met4 is missing"):
        table.layer("met4")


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
    assert found == pytest.approx({"poly.1a": 0.15, "poly.2": 0.21})
    assert str(error.value) == f"{path.name}: device.end_cap: rule poly.8 is not in the rule table"
