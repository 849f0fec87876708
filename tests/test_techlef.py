import re
from pathlib import Path

import pytest

from mixvth import techlef
from mixvth.errors import BuildError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "techlef"
KIT_LEF = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


# VARIABLES

def test_expand_fills_both_forms(monkeypatch):
    monkeypatch.setenv("MIXVTH_KIT", "/kit")
    assert techlef.expand("$MIXVTH_KIT/a.tlef", "here") == Path("/kit/a.tlef")
    assert techlef.expand("${MIXVTH_KIT}/a.tlef", "here") == Path("/kit/a.tlef")


def test_expand_without_variables_keeps_the_path():
    assert techlef.expand("tests/a.tlef", "here") == Path("tests/a.tlef")


@pytest.mark.parametrize("text", ["$MIXVTH_UNSET/a.tlef", "${MIXVTH_UNSET}/a.tlef"], ids=["bare", "braced"])
def test_unset_variable_is_named(monkeypatch, text):
    monkeypatch.delenv("MIXVTH_UNSET", raising=False)
    with pytest.raises(BuildError, match=re.escape(f"row.toml [pin_grid] tech_lef: MIXVTH_UNSET is not set, so {text}")):
        techlef.expand(text, "row.toml [pin_grid] tech_lef")


def test_unset_variable_beside_a_set_one_is_named(monkeypatch):
    monkeypatch.setenv("MIXVTH_KIT", "/kit")
    monkeypatch.delenv("MIXVTH_UNSET", raising=False)
    with pytest.raises(BuildError, match="here: MIXVTH_UNSET is not set"):
        techlef.expand("$MIXVTH_KIT/$MIXVTH_UNSET/a.tlef", "here")


# KIT VIA
# L1M1_PR of sky130_fd_sc_hd: li1 and mcon 0.17 um square, met1 0.29 by 0.23 um.

def test_kit_l1m1_via_in_nanometres():
    path = techlef.expand(KIT_LEF, "test")
    assert techlef.via_rectangles(path, "L1M1_PR") == {
        "mcon": (-85, -85, 85, 85),
        "li1": (-85, -85, 85, 85),
        "met1": (-145, -115, 145, 115),
    }


def test_kit_rotated_via_is_not_taken_for_its_prefix():
    path = techlef.expand(KIT_LEF, "test")
    assert techlef.via_rectangles(path, "L1M1_PR_R")["met1"] == (-115, -145, 115, 145)


# SMALL LEFS

def test_small_lef_skips_resistance_and_blank_lines():
    assert techlef.via_rectangles(CASES / "small.tlef", "L1M1_PR_R") == {
        "mcon": (-85, -85, 85, 85),
        "li1": (-85, -85, 85, 85),
        "met1": (-115, -145, 115, 145),
    }


def test_via_without_met1_reads_what_it_has():
    assert set(techlef.via_rectangles(CASES / "no_met1.tlef", "L1M1_PR")) == {"mcon", "li1"}


@pytest.mark.parametrize("name", ["L1M1", "M1M2_PR", "l1m1_pr"], ids=["prefix", "absent", "other-case"])
def test_missing_via_is_named(name):
    path = CASES / "small.tlef"
    with pytest.raises(BuildError, match=re.escape(f"{path}: has no VIA {name}")):
        techlef.via_rectangles(path, name)


@pytest.mark.parametrize("case, message", [
    ("no_end", "no_end.tlef: VIA L1M1_PR has no END"),
    ("runs_on", "runs_on.tlef:9: line 'VIA M1M2_PR DEFAULT' of VIA L1M1_PR is not understood"),
    ("rect_three_numbers", "rect_three_numbers.tlef:5: line 'RECT -0.085 -0.085 0.085 ;' of VIA L1M1_PR is not understood"),
    ("rect_words", "rect_words.tlef:7: RECT of VIA L1M1_PR is not four numbers"),
    ("rect_before_layer", "rect_before_layer.tlef:4: line 'RECT -0.085 -0.085 0.085 0.085 ;' of VIA L1M1_PR is not understood"),
    ("second_rect", "second_rect.tlef:6: VIA L1M1_PR has a second or empty rectangle on li1"),
    ("empty_rect", "empty_rect.tlef:5: VIA L1M1_PR has a second or empty rectangle on li1"),
    ("inverted_rect", "inverted_rect.tlef:7: VIA L1M1_PR has a second or empty rectangle on met1"),
], ids=["no-end", "runs-into-next-via", "rect-three-numbers", "rect-words", "rect-before-layer",
        "second-rect", "empty-rect", "inverted-rect"])
def test_garbled_via_is_named(case, message):
    with pytest.raises(BuildError, match=re.escape(message)):
        techlef.via_rectangles(CASES / f"{case}.tlef", "L1M1_PR")


def test_missing_lef_is_named(tmp_path):
    path = tmp_path / "absent.tlef"
    with pytest.raises(BuildError, match=re.escape(f"{path}: technology LEF not found")):
        techlef.via_rectangles(path, "L1M1_PR")


def test_folder_for_a_lef_is_named(tmp_path):
    with pytest.raises(BuildError, match=re.escape(f"{tmp_path}: cannot read the technology LEF (Is a directory)")):
        techlef.via_rectangles(tmp_path, "L1M1_PR")


def test_lef_not_in_utf8_is_named(tmp_path):
    path = tmp_path / "latin1.tlef"
    path.write_bytes((CASES / "small.tlef").read_text().replace("VERSION", "# \u00b5m\nVERSION").encode("latin-1"))
    with pytest.raises(BuildError, match=re.escape(f"{path} line 1: byte 0xb5 at offset 2 is not UTF-8")):
        techlef.via_rectangles(path, "L1M1_PR")


# ROUTING GRID

ROUTING = CASES / "routing.tlef"
METALS = ("met1", "met2", "met3", "met4", "met5")


def line_of(path, text):
    found = [number for number, line in enumerate(path.read_text().splitlines(), 1) if line == text]
    assert len(found) == 1, f"{text!r} must be one line of {path.name}"
    return found[0]


def test_kit_routing_grid_in_nanometres():
    path = techlef.expand(KIT_LEF, "test")
    tracks = techlef.routing_tracks(path, ("li1",) + METALS)
    assert tracks["li1"] == techlef.Tracks(230, 460, 170, 340)
    assert tracks["met1"] == techlef.Tracks(170, 340, 170, 340)
    assert tracks["met5"] == techlef.Tracks(1700, 3400, 1700, 3400)


def test_small_lef_routing_grid_skips_strings_comments_and_vias():
    tracks = techlef.routing_tracks(ROUTING, ("li1",) + METALS)
    assert [(grid.x_offset, grid.x_pitch) for grid in tracks.values()] == [
        (230, 460), (170, 340), (230, 460), (340, 680), (460, 920), (1700, 3400),
    ]


@pytest.mark.parametrize("pitch, offset, expected", [
    ("PITCH 0.46 0.34 ;", "OFFSET 0.23 0.17 ;", techlef.Tracks(230, 460, 170, 340)),
    ("PITCH 0.34 0.46 ;", "OFFSET 0.17 0.23 ;", techlef.Tracks(170, 340, 230, 460)),
], ids=["x-wider", "y-wider"])
def test_two_values_are_x_then_y(edited, pitch, offset, expected, tmp_path):
    path = edited(ROUTING, "  PITCH 0.46 0.34 ;\n  OFFSET 0.23 0.17 ;\n", f"  {pitch}\n  {offset}\n")
    assert techlef.routing_tracks(path, ["li1"])["li1"] == expected


@pytest.mark.parametrize("pitch, offset, expected", [
    ("0.001", "0.23", techlef.Tracks(230, 1, 230, 1)),
    ("0.46", "0", techlef.Tracks(0, 460, 0, 460)),
    ("0.461", "0.23", techlef.Tracks(230, 461, 230, 461)),
], ids=["least-pitch", "zero-offset", "whole-nm"])
def test_smallest_values_pass(edited, pitch, offset, expected):
    path = edited(ROUTING, "  PITCH 0.46 ;\n  OFFSET 0.23 ;\n", f"  PITCH {pitch} ;\n  OFFSET {offset} ;\n")
    assert techlef.routing_tracks(path, ["met2"])["met2"] == expected


def test_missing_pitch_names_the_layer():
    path = CASES / "no_met2_pitch.tlef"
    with pytest.raises(BuildError) as error:
        techlef.routing_tracks(path, METALS)
    assert str(error.value) == f"{path}:{line_of(path, 'LAYER met2')}: LAYER met2 has no PITCH"


def test_missing_offset_names_the_layer(edited):
    path = edited(ROUTING, "  OFFSET 0.34 ;\n", "")
    with pytest.raises(BuildError) as error:
        techlef.routing_tracks(path, METALS)
    assert str(error.value) == f"{path}:{line_of(path, 'LAYER met3')}: LAYER met3 has no OFFSET"


@pytest.mark.parametrize("statement, kind", [
    ("PITCH 0 ;", "positive"),
    ("PITCH -0.46 ;", "positive"),
    ("PITCH 0.4605 ;", "positive"),
    ("PITCH 0.46x ;", "positive"),
    ("PITCH ;", "positive"),
    ("PITCH 0.46 0.46 0.46 ;", "positive"),
    ("OFFSET -0.001 ;", "non-negative"),
    ("OFFSET 0.23 0.23 0.23 ;", "non-negative"),
    ("OFFSET NaN ;", "non-negative"),
], ids=["zero-pitch", "negative-pitch", "sub-nm-pitch", "letter", "no-value", "three-pitches",
        "negative-offset", "three-offsets", "not-a-number"])
def test_garbled_grid_names_line_and_layer(edited, statement, kind):
    keyword = statement.split()[0]
    old = "  PITCH 0.46 ;\n" if keyword == "PITCH" else "  OFFSET 0.23 ;\n"
    path = edited(ROUTING, old, f"  {statement}\n")
    with pytest.raises(BuildError) as error:
        techlef.routing_tracks(path, METALS)
    assert str(error.value) == (
        f"{path}:{line_of(path, '  ' + statement)}: {' '.join(statement[:-1].split())} of LAYER met2 "
        f"is not one or two {kind} lengths in whole nm"
    )


def test_second_pitch_is_named(edited):
    path = edited(ROUTING, "  PITCH 0.68 ;\n", "  PITCH 0.68 ;\n  PITCH 0.69 ;\n")
    with pytest.raises(BuildError) as error:
        techlef.routing_tracks(path, METALS)
    assert str(error.value) == f"{path}:{line_of(path, '  PITCH 0.69 ;')}: LAYER met3 has a second PITCH"


def test_second_layer_block_is_named(edited):
    path = edited(ROUTING, "END met5\n", "END met5\n\nLAYER met2\n  TYPE ROUTING ;\nEND met2\n")
    second = path.read_text().splitlines().index("LAYER met2", line_of(ROUTING, "LAYER met2")) + 1
    with pytest.raises(BuildError) as error:
        techlef.routing_tracks(path, METALS)
    assert str(error.value) == f"{path}:{second}: second LAYER met2"


@pytest.mark.parametrize("name, message", [
    ("met6", "has no LAYER met6"),
    ("mcon", "LAYER mcon is not a ROUTING layer (CUT)"),
    ("nwell", "LAYER nwell is not a ROUTING layer (MASTERSLICE)"),
], ids=["absent", "cut", "masterslice"])
def test_layer_that_routes_nothing_is_named(name, message):
    with pytest.raises(BuildError, match=re.escape(message)):
        techlef.routing_tracks(ROUTING, [name])


def test_layer_without_type_is_named(edited):
    path = edited(ROUTING, "LAYER met4\n  TYPE ROUTING ;\n", "LAYER met4\n")
    with pytest.raises(BuildError, match=re.escape("LAYER met4 is not a ROUTING layer (no TYPE)")):
        techlef.routing_tracks(path, METALS)


def test_layer_without_end_is_named(edited):
    path = edited(ROUTING, "END met5\n", "")
    with pytest.raises(BuildError, match=re.escape(f"{path}:{line_of(path, 'LAYER met5')}: LAYER met5 has no END")):
        techlef.routing_tracks(path, METALS)


def test_statement_without_semicolon_is_named(edited):
    path = edited(ROUTING, "  OFFSET 1.7 ;\n", "  OFFSET 1.7\n")
    with pytest.raises(BuildError) as error:
        techlef.routing_tracks(path, METALS)
    assert str(error.value) == f"{path}:{line_of(path, '  OFFSET 1.7')}: statement 'OFFSET 1.7' of LAYER met5 has no ;"


def test_missing_lef_for_the_grid_is_named(tmp_path):
    path = tmp_path / "absent.tlef"
    with pytest.raises(BuildError, match=re.escape(f"{path}: technology LEF not found")):
        techlef.routing_tracks(path, METALS)
