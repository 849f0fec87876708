import copy
from pathlib import Path

import klayout.db as db
import pytest

from mixvth import generate, library, layout
from mixvth.compact import RuleValues, Shape, check_edge_margins, check_rails
from mixvth.errors import BuildError
from mixvth.sticks import load as load_stick

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "generate"


@pytest.fixture(scope="module")
def mv272(kit_table):
    return library.load("mv272", kit_table)


@pytest.fixture(scope="module")
def drawn(mv272, kit_values):
    """Each cell drawn on first use, so that a cell that fails leaves the others' tests standing."""
    found = {}

    def draw(cell):
        if cell not in found:
            found[cell] = generate.generate_cell(mv272, cell, kit_values)
        return found[cell]

    return draw


def boxes_um(writer, table, layer):
    region = db.Region(writer.cell.begin_shapes_rec(writer.layout.layer(*table.layer(layer))))
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in (polygon.bbox() for polygon in region.each()))


def draw_case(name, frame, values, nets=("A", "B", "Y")):
    stick = load_stick(CASES / f"{name}.toml")
    drawing = generate.draw_stick(name, stick, frame, values, list(nets))
    position, width = generate.place(drawing)
    return drawing, position, width


def refuses(path, frame, values, message, nets=("A", "B", "Y")):
    stick = load_stick(path)
    with pytest.raises(BuildError) as error:
        drawing = generate.draw_stick(path.stem, stick, frame, values, list(nets))
        generate.place(drawing)
    assert str(error.value).startswith(str(path)), str(error.value)
    assert message in str(error.value)


# CELL SIZES AND PINS
# Hand values: sites of 0.46 um, rows of 2.72 um, li1 tracks at x 0.23 + 0.46 k and y 0.17 + 0.34 j.
# Issue 9 sets each cell's sites: INV_1, TAP and FILL exactly, the others at most.

SITES = {"INV_1": 3, "AND2_MT": 5, "MUX2_TG": 10, "EBUFN_2": 12, "TAP": 1, "FILL": 1}


@pytest.mark.parametrize("cell", ["INV_1", "TAP", "FILL"])
def test_cell_boundary_in_whole_sites(drawn, kit_table, cell):
    assert boxes_um(drawn(cell), kit_table, "prbndry") == [(0.0, 0.0, round(SITES[cell] * 0.46, 2), 2.72)]


@pytest.mark.parametrize("cell", ["AND2_MT", "MUX2_TG", "EBUFN_2"])
def test_cell_within_its_sites(drawn, kit_table, cell):
    (left, bottom, right, top), = boxes_um(drawn(cell), kit_table, "prbndry")
    assert (left, bottom, top) == (0.0, 0.0, 2.72)
    assert right <= SITES[cell] * 0.46 + 1e-9


def labels(writer, table):
    shapes = writer.cell.shapes(writer.layout.layer(*table.layer("li1.label")))
    return sorted((shape.text_string, shape.text.x, shape.text.y) for shape in shapes.each())


@pytest.mark.parametrize("cell, expected", [
    ("INV_1", [("A", 690, 1190), ("Y", 1150, 850)]),
    ("AND2_MT", [("A", 230, 1530), ("B", 1150, 1870), ("X", 2070, 850)]),
], ids=["INV_1", "AND2_MT"])
def test_pin_labels(drawn, kit_table, cell, expected):
    assert labels(drawn(cell), kit_table) == expected


@pytest.mark.parametrize("cell", ["INV_1", "AND2_MT", "MUX2_TG", "EBUFN_2"])
def test_pin_labels_on_grid_crossings(drawn, mv272, kit_table, cell):
    frame = mv272.frame
    found = labels(drawn(cell), kit_table)
    assert {name for name, _, _ in found} == set(mv272.cells[cell]["inputs"]) | set(mv272.cells[cell]["outputs"])
    for name, x, y in found:
        assert (x - frame.grid_x0) % frame.grid_dx == 0, name
        assert (y - frame.grid_y0) % frame.grid_dy == 0, name


# EDGE MARGINS
# Half of difftap.3 (0.27 um) is 0.135 um from each side edge.

def test_edge_margin_at_the_limit_passes_and_just_past_fails(kit_values):
    shape = Shape("diff", "A", 0, 500, "s0", -100, "s0", 100, kind="ndiff")
    width = 1840
    check_edge_margins([shape], kit_values, {"s0": 235}, width, "margin")
    with pytest.raises(BuildError, match="within 0.135 um of a side edge"):
        check_edge_margins([shape], kit_values, {"s0": 230}, width, "margin")
    check_edge_margins([shape], kit_values, {"s0": 1605}, width, "margin")
    with pytest.raises(BuildError, match="within 0.135 um of a side edge"):
        check_edge_margins([shape], kit_values, {"s0": 1610}, width, "margin")


# RAILS
# The li1 rail is li.1 (0.17 um) wide on y 0, so li1 of another net starts li.3 (0.17 um) above 0.085 um.

def test_shape_at_the_rail_limit_passes_and_just_past_fails(mv272, kit_values):
    check_rails([Shape("li1", "Y", 255, 600, "s0", -85, "s0", 85)], kit_values, mv272.frame, "rail")
    with pytest.raises(BuildError, match="li1 of Y at s0 is 0.165 um from the VGND rail, under li.3"):
        check_rails([Shape("li1", "Y", 250, 600, "s0", -85, "s0", 85)], kit_values, mv272.frame, "rail")
    with pytest.raises(BuildError, match="from the VPWR rail"):
        check_rails([Shape("li1", "Y", 2000, 2470, "s0", -85, "s0", 85)], kit_values, mv272.frame, "rail")


def test_stick_wire_on_the_rail_is_refused(mv272, kit_values, edited):
    path = edited(CASES / "step_narrow_left.toml", 'Y = ["0:n0 0:p2", "4:n1 4:p2"]', 'Y = ["0:n0 0:p2", "4:n1 4:p2", "2:gnd 4:gnd"]')
    refuses(path, mv272.frame, kit_values, "li1 of Y at s2 is")


# STEPS
# poly.7 (0.25 um) plus half a gate (0.075 um) from the wide gate, poly.4 (0.075 um)
# plus half a gate from the narrow one.

@pytest.mark.parametrize("name", ["step_narrow_left", "step_narrow_right"])
def test_step_keeps_poly7_from_the_wider_gate(name, mv272, kit_values):
    drawing, position, _ = draw_case(name, mv272.frame, kit_values)
    (column, narrow, wide), = drawing.steps
    far = abs(position[generate.variable(wide)] - position[generate.variable(column)])
    near = abs(position[generate.variable(narrow)] - position[generate.variable(column)])
    assert far >= 325
    assert near >= 150


def test_step_across_diffusion_without_contact_fails(mv272, kit_values):
    refuses(CASES / "step_uncontacted.toml", mv272.frame, kit_values, "unequal W across a diffusion with no contact")


# STRAPS
# Hand values: n diffusion from 0.105 + 0.13 = 0.235 um, the widest nfet 0.65 um,
# poly.4 0.075 um and half of poly.1a 0.075 um give strap_n at 1.035 um. strap_p
# lies a line and poly.2 (0.15 + 0.21 um) higher, at 1.395 um, so a pfet above it
# reaches down to 1.395 + 0.075 + 0.075 = 1.545 um, which is 2.485 - 0.94 um.

def test_strap_levels(mv272, kit_values):
    levels = generate.stick_levels(mv272.frame, kit_values)
    assert (levels["strap_n"], levels["strap_p"]) == (1035, 1395)


def test_strap_passes_a_contact_at_low(mv272, kit_values):
    drawing, _, _ = draw_case("strap", mv272.frame, kit_values, nets=("A", "C", "Y"))
    pad = next(shape for shape in drawing.shapes if shape.layer == "poly" and shape.net == "A" and shape.kind == "pad")
    wire = next(shape for shape in drawing.shapes if shape.layer == "poly" and shape.net == "C" and shape.kind == "wire")
    assert (pad.y1, wire.y0, wire.y1) == (1095, 1320, 1470)


def test_marked_point_of_a_poly_wire_is_a_contact(mv272, kit_values):
    drawing, _, _ = draw_case("strap", mv272.frame, kit_values, nets=("A", "C", "Y"))
    contacts = [
        (shape.left, shape.y0, shape.y1) for shape in drawing.shapes
        if shape.layer == "licon1" and shape.kind == "polycontact" and shape.net == "C"
    ]
    assert contacts == [("s4", 1075, 1245)]
    assert drawing.mid_band


def test_pfet_just_too_wide_for_the_strap_is_refused(mv272, kit_values, edited):
    path = edited(CASES / "strap.toml", "VPWR C:0.94 Y", "VPWR C:0.945 Y")
    refuses(path, mv272.frame, kit_values, "poly.4: diff of pdiff at s0 and poly of C at s1 overlap", nets=("A", "C", "Y"))


# BAD STICKS

@pytest.mark.parametrize("old, new, message", [
    ('A = "1.5:t2"', 'A = "1.5:t9"', "pin A: track t9 is outside the 8 tracks of"),
    ("A:0.42 VGND", "A:0.423 VGND", "n slot 1: W 0.423 is off the 5 nm grid"),
    ("A:0.42 VGND", "A:0.415 VGND", "n slot 1: W 0.415 is under width_min 0.42"),
    ("B:0.65 Y", "B:0.655 Y", "n slot 3: W 0.655 is over the row's 0.65"),
    ("VPWR B:0.42", "VPWR B:1.005", "p slot 3: W 1.005 is over the row's 1"),
    ('Y = ["0:n0 0:p2", "4:n1 4:p2"]', 'Y = ["0:n1 0:p2", "4:n1 4:p2"]', "li1 Y: point 0:n1 is on no contact row of the n diffusion at slot 0, which draws n0"),
], ids=["track-outside-row", "w-off-grid", "w-under-min", "w-over-n-row", "w-over-p-row", "wire-on-missing-row"])
def test_bad_stick_is_named(mv272, kit_values, edited, old, new, message):
    path = edited(CASES / "step_narrow_left.toml", old, new)
    refuses(path, mv272.frame, kit_values, message)


def test_wire_through_a_drawn_row_is_accepted(mv272, kit_values, edited):
    # A point on a missing row is fine where the polyline runs on to a drawn row.
    path = edited(CASES / "step_narrow_left.toml", '"0:n0 0:p2"', '"0:n0 0:n1 0:p2"')
    stick = load_stick(path)
    generate.draw_stick("wire", stick, mv272.frame, kit_values, ["A", "B", "Y"])


def test_diffusion_without_device_is_named(mv272, kit_values, tmp_path):
    path = tmp_path / "lonely.toml"
    path.write_text('n = "A . VGND"\np = "A . VPWR"\n\n[pin]\nA = "0:t3"\n')
    refuses(path, mv272.frame, kit_values, "n slot 0: diffusion A has no device beside it", nets=("A",))


# TAP
# A tie is 0.19 um wide (0.46 um site less difftap.3). The substrate tie has one licon.
# With the kit's area rules of 0.07011 um2, licon.7 sets its height to 0.41 um; an area
# rule of 0.0799 um2 needs 0.4205 um, which rounds up to 0.43 um so that the tie stays
# centred on the grid. The n-well tie has two licons at licon.2, which makes it
# 2 x 0.17 + 0.17 + 2 x 0.12 = 0.75 um high, more than either area rule needs.

def tap_ties(table, frame):
    writer = layout.Writer(table, "TAP")
    layout.draw_tap(writer, frame, RuleValues(table))
    return boxes_um(writer, table, "tap")


def with_areas(table, psd, nsd):
    changed = copy.deepcopy(table)
    changed.rules["psd.10b"].value = psd
    changed.rules["nsd.10b"].value = nsd
    return changed


@pytest.mark.parametrize("psd, nsd, substrate_height", [
    (0.07011, 0.07011, 0.41),
    (0.0799, 0.07011, 0.43),
    (0.07011, 0.0799, 0.43),
], ids=["kit", "psd-larger", "nsd-larger"])
def test_tap_ties_meet_both_area_rules(kit_table, mv272, psd, nsd, substrate_height):
    ties = tap_ties(with_areas(kit_table, psd, nsd), mv272.frame)
    assert len(ties) == 2
    for (left, bottom, right, top), height in zip(ties, (substrate_height, 0.75)):
        assert (round(right - left, 3), round(top - bottom, 3)) == (0.19, height)
        assert (right - left) * (top - bottom) >= max(psd, nsd)


def test_tap_keeps_one_nwell_licon_where_nsdm_has_no_room_for_two(kit_table, mv272):
    # The nsdm band is 1.135 um high; at nsd.5b 0.2 um it holds 0.735 um of tie, short of 0.75 um.
    changed = copy.deepcopy(kit_table)
    changed.rules["nsd.5b"].value = 0.2
    writer = layout.Writer(changed, "TAP")
    layout.draw_tap(writer, mv272.frame, RuleValues(changed))

    # One licon on each tie
    assert len(boxes_um(writer, changed, "licon1")) == 2


def test_tap_without_room_for_one_licon_names_the_rule(kit_table, mv272):
    changed = copy.deepcopy(kit_table)
    changed.rules["nsd.5b"].value = 0.4
    with pytest.raises(BuildError, match=r"TAP: the n-well tie comes closer than nsd\.5b to the edge of its nsdm band"):
        layout.draw_tap(layout.Writer(changed, "TAP"), mv272.frame, RuleValues(changed))
