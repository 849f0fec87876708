import re
from pathlib import Path

import pytest

from mixvth import sticks
from mixvth.errors import BuildError

ROOT = Path(__file__).resolve().parent.parent
GOOD = ROOT / "tests" / "cases" / "sticks" / "nand2.toml"


# HELPERS

def variant(old, new, tmp_path):
    """Copy of the good stick with one edit, which must apply exactly once."""
    text = GOOD.read_text()
    assert text.count(old) == 1, f"{old!r} must occur once in {GOOD.name}"
    copy = tmp_path / GOOD.name
    copy.write_text(text.replace(old, new))
    return copy


def fails(path, item, why):
    with pytest.raises(BuildError) as error:
        sticks.load(path)
    message = str(error.value)
    assert message.startswith(f"{path}: {item}: "), message
    assert why in message


# GOOD STICK

def test_good_stick_loads_rows():
    stick = sticks.load(GOOD)
    assert stick.slots == 5
    assert [(device.row, device.slot, device.gate, device.width) for device in stick.devices] == [
        ("n", 1, "A", 0.65), ("n", 3, "B", 0.65), ("p", 1, "A", 1.0), ("p", 3, "B", 0.42),
    ]
    assert stick.diffusion("n", 2).net == "m"
    assert not stick.diffusion("n", 2).contacted
    assert stick.diffusion("p", 2).rows == ("p1", "p2")
    assert stick.diffusion("p", 4).rows is None
    assert stick.device("n", 2) is None


def test_good_stick_loads_contacts():
    first, second = sticks.load(GOOD).contacts
    assert (first.slot, first.part, first.level, first.at, first.vertical) == (1, "", "mid", 1.0, False)
    assert (second.slot, second.part, second.level, second.at, second.vertical) == (3, "", "low", 3.5, True)


def test_good_stick_loads_wires_and_pins():
    stick = sticks.load(GOOD)
    (net, points), = stick.wires["li1"]
    assert net == "Y"
    assert [(point.slot, point.level) for point in points] == [(2, "p0"), (2, "mid"), (4, "mid"), (4, "n1")]
    assert [(net, [point.via for point in points]) for net, points in stick.wires["met1"]] == [("Y", [True, False])]
    assert [(net, len(points)) for net, points in stick.wires["poly"]] == [("B", 2)]
    assert {net: [(point.slot, point.level, point.via) for point in points] for net, points in stick.pins.items()} == {
        "A": [(1, "t3", False)], "B": [(3, "t4", False)], "Y": [(4, "t5", False), (4, "t6", False)],
    }


def test_good_stick_loads_boxes_apart_from_wires():
    stick = sticks.load(GOOD)
    (layer, net, first, second), = stick.boxes
    assert (layer, net) == ("li1", "Y")
    assert [(point.slot, point.level, point.via) for point in (first, second)] == [(4, "t5", False), (4.5, "t6", False)]
    assert len(stick.wires["li1"]) == 1


def test_real_inverter_stick_loads():
    stick = sticks.load(ROOT / "cells" / "sticks" / "INV_1.toml")
    assert stick.slots == 3
    assert set(stick.pins) == {"A", "Y"}


# FILES

def test_missing_stick_names_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(BuildError, match=re.escape(f"{path}: stick not found")):
        sticks.load(path)


def test_garbled_stick_names_file(tmp_path):
    path = variant('"1" = "mid"', '"1" = "mid', tmp_path)
    with pytest.raises(BuildError, match=re.escape(f"{path}: stick does not parse")):
        sticks.load(path)


def test_stick_not_in_utf8_names_file(tmp_path):
    path = tmp_path / "latin1.toml"
    path.write_bytes(GOOD.read_text().replace("[pin]", "# \u00b5m\n[pin]").encode("latin-1"))
    with pytest.raises(BuildError, match=re.escape(f"{path}: stick does not parse")):
        sticks.load(path)


# BAD ROWS

@pytest.mark.parametrize("old, new, item, why", [
    ("[pin]", "[label]", "label", "unknown section"),
    ('p = "VPWR A:1.0 Y B:0.42 VPWR"\n', "", "p", "row is missing"),
    ("Y B:0.42 VPWR", "Y", "n, p", "same odd number of slots"),
    ("A:0.65", "A", "n slot 1", "is not NET:W"),
    ("A:0.65", "A:", "n slot 1", "is not NET:W"),
    ("B:0.42", "B:wide", "p slot 3", "is not a number"),
    ("B:0.42", "B:nan", "p slot 3", "width of 'B:nan' is not a positive length"),
    ("B:0.42", "B:inf", "p slot 3", "width of 'B:inf' is not a positive length"),
    ("B:0.42", "B:-0.42", "p slot 3", "width of 'B:-0.42' is not a positive length"),
    ("~m", "~3m", "n slot 2", "is not a net"),
    ('n = "VGND', 'n = "~VGND', "n slot 0", "a row end needs a contact"),
    ('0.42 VPWR"', '0.42 ~VPWR"', "p slot 4", "a row end needs a contact"),
], ids=[
    "unknown-section", "missing-row", "unequal-rows", "gate-without-w", "gate-with-empty-w",
    "non-numeric-w", "w-nan", "w-inf", "w-negative", "diffusion-not-a-net", "first-end-without-contact", "last-end-without-contact",
])
def test_bad_row_is_named(tmp_path, old, new, item, why):
    fails(variant(old, new, tmp_path), item, why)


def test_poly_wire_marks_contacts(tmp_path):
    stick = sticks.load(variant("3:low 3.5:low", "3:low 3.5:low*", tmp_path))
    (net, points), = stick.wires["poly"]
    assert (net, [point.via for point in points]) == ("B", [False, True])


def test_even_slot_count_is_named(tmp_path):
    path = tmp_path / "even.toml"
    path.write_text('n = "VGND A:0.65 Y A:0.65"\np = "VPWR A:1.0 Y A:1.0"\n')
    fails(path, "n, p", "same odd number of slots")


# BAD CONTACTS AND WIRES

@pytest.mark.parametrize("old, new, item, why", [
    ('"1" = "mid"', '"2" = "mid"', "contact 2", "key is not a gate slot"),
    ('"1" = "mid"', '"1.x" = "mid"', "contact 1.x", "key is not a gate slot"),
    ('"1" = "mid"', '"one" = "mid"', "contact one", "key is not SLOT or SLOT.n or SLOT.p"),
    ('"1" = "mid"', '"1" = "top"', "contact 1", "unknown level 'top'"),
    ("low@3.5/v", "low@3.5/h", "contact 3", "is not LEVEL[@SLOT][/v]"),
    ("low@3.5/v", "low@right", "contact 3", "is not a number"),
    ('"2.p"', '"1.p"', "rows 1.p", "names no diffusion column"),
    ('"2.p"', '"6.p"', "rows 6.p", "names no diffusion column"),
    ('"2.p"', '"2.x"', "rows 2.x", "names no diffusion column"),
    ('"2.p"', '"2"', "rows 2", "names no diffusion column"),
    ("p1 p2", "p1 p9", "rows 2.p", "unknown level 'p9'"),
    ("4:mid 4:n1", "4:mid 4:n3", "li1 Y", "unknown level 'n3'"),
    ("2:p0 2:mid 4:mid 4:n1", "2:p0 4:n1", "li1 Y", "has a diagonal step"),
    ("2:p0 2:mid 4:mid 4:n1", "2:p0", "li1 Y", "has one point"),
    ("3:low 3.5:low", "3:low", "poly B", "has one point"),
    ("2:p0 2:mid 4:mid 4:n1", "2:p0* 2:mid 4:mid 4:n1", "li1 Y", "li1 polylines mark no contacts"),
    ('Y = ["4:t5* 4:t6"]', 'Y = "4:t5* 4:t6"', "met1 Y", "needs a list of polylines"),
    ('A = "1:t3"', 'A = "1t3"', "pin A", "is not SLOT:LEVEL"),
    ('B = "3:t4"', 'B = "3:top"', "pin B", "unknown level 'top'"),
], ids=[
    "contact-on-diffusion-slot", "contact-of-unknown-row", "contact-key-not-a-number",
    "contact-level-unknown", "contact-pad-not-vertical", "contact-at-not-a-number",
    "rows-on-gate-slot", "rows-past-row-end", "rows-of-unknown-row", "rows-without-row",
    "rows-level-unknown", "wire-level-unknown", "diagonal-step", "li1-single-point",
    "poly-single-point", "li1-contact-mark", "wire-not-a-list", "pin-not-a-point", "pin-level-unknown",
])
def test_bad_item_is_named(tmp_path, old, new, item, why):
    fails(variant(old, new, tmp_path), item, why)



# BAD BOXES AND PINS

@pytest.mark.parametrize("old, new, item, why", [
    ('Y = ["4:t5* 4:t6"]', 'Y = ["box 4:t5 4:t6"]', "met1 Y", "'box 4:t5 4:t6' is not 'box SLOT:LEVEL SLOT:LEVEL' in li1"),
    ('"3:low 3.5:low"', '"box 3:low 3.5:low"', "poly B", "is not 'box SLOT:LEVEL SLOT:LEVEL' in li1"),
    ("box 4:t5 4.5:t6", "box 4:t5", "li1 Y", "'box 4:t5' is not 'box SLOT:LEVEL SLOT:LEVEL' in li1"),
    ("box 4:t5 4.5:t6", "box", "li1 Y", "'box' is not 'box SLOT:LEVEL SLOT:LEVEL' in li1"),
    ("box 4:t5 4.5:t6", "box 4:t5 4.5:t6 5:t6", "li1 Y", "is not 'box SLOT:LEVEL SLOT:LEVEL' in li1"),
    ("box 4:t5 4.5:t6", "box 4:t5* 4.5:t6", "li1 Y", "is not 'box SLOT:LEVEL SLOT:LEVEL' in li1"),
    ("box 4:t5 4.5:t6", "box 4:t5 4.5:t6*", "li1 Y", "is not 'box SLOT:LEVEL SLOT:LEVEL' in li1"),
    ("box 4:t5 4.5:t6", "box 4:t5 4.5:top", "li1 Y", "unknown level 'top'"),
    ("box 4:t5 4.5:t6", "box 4t5 4.5:t6", "li1 Y", "point '4t5' is not SLOT:LEVEL"),
], ids=[
    "box-in-met1", "box-in-poly", "box-one-corner", "box-no-corner", "box-three-corners",
    "box-via-first", "box-via-second", "box-level-unknown", "box-not-a-point",
])
def test_bad_box_is_named(tmp_path, old, new, item, why):
    fails(variant(old, new, tmp_path), item, why)


@pytest.mark.parametrize("new, why", [
    ('A = "1:t3*"', "a pin marks no via"),
    ('A = "1:t3 t3"', "names a level twice"),
    ('A = "1:t3 t4 t3"', "names a level twice"),
    ('A = "1:t4 t3 t3"', "names a level twice"),
    ('A = ""', "value is not SLOT:LEVEL [LEVEL ...]"),
    ('A = "  "', "value is not SLOT:LEVEL [LEVEL ...]"),
    ("A = 1", "value is not SLOT:LEVEL [LEVEL ...]"),
    ('A = ["1:t3"]', "value is not SLOT:LEVEL [LEVEL ...]"),
    ('A = "1:t3 2:t4"', "unknown level '2:t4'"),
    ('A = "1:t3 t4*"', "unknown level 't4*'"),
    ('A = "1:t3 top"', "unknown level 'top'"),
    ('A = "t3 1:t4"', "point 't3' is not SLOT:LEVEL"),
], ids=[
    "via-mark", "level-twice", "level-twice-apart", "level-twice-at-end", "empty", "blank",
    "number", "list", "second-column", "via-mark-on-level", "level-unknown", "level-first",
])
def test_bad_pin_is_named(tmp_path, new, why):
    fails(variant('A = "1:t3"', new, tmp_path), "pin A", why)


def test_pin_levels_keep_their_order(tmp_path):
    stick = sticks.load(variant('A = "1:t3"', 'A = "1:t5 t3 mid"', tmp_path))
    assert [(point.slot, point.level) for point in stick.pins["A"]] == [(1, "t5"), (1, "t3"), (1, "mid")]
