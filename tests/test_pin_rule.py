import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from mixvth import generate, library
from mixvth.errors import BuildError
from mixvth.sticks import load as load_stick

ROOT = Path(__file__).resolve().parent.parent
INVERTER = ROOT / "tests" / "cases" / "generate" / "inverter.toml"

# Hand values: grid crossings at x 0.23 + 0.46 k and y 0.17 + 0.34 j; the kit's L1M1_PR
# has li1 0.17 um square and met1 0.29 by 0.23 um; met1.2 is 0.14 um; met1 rails 0.48 um
# wide on y 0 and 2.72 um. The crossing at x 0.69 y 1.19 has the via's met1 at
# x 0.545 to 0.835 and y 1.075 to 1.305.
X, Y = 690, 1190
WIDTH = 1840


@pytest.fixture(scope="module")
def frame(kit_table):
    return library.load("mv272", kit_table).frame


def square(x, y, half=85):
    return db.Box(x - half, y - half, x + half, y + half)


def region(*boxes):
    found = db.Region()
    for box in boxes:
        found.insert(box)
    return found


def rails(width=WIDTH):
    return {"VGND": region(db.Box(0, -240, width, 240)), "VPWR": region(db.Box(0, 2480, width, 2960))}


def crossings(frame, values, li1, met1=None, net="A"):
    return generate.usable_crossings(net, {net: li1}, met1 or rails(), frame, values, WIDTH)


# VIA LI1 INSIDE THE PIN

def test_via_square_exactly_in_li1_counts(frame, kit_values):
    assert crossings(frame, kit_values, region(square(X, Y))) == [(X, Y)]


@pytest.mark.parametrize("dx, dy", [(5, 0), (-5, 0), (0, 5), (0, -5)], ids=["right", "left", "up", "down"])
def test_via_square_shifted_by_5nm_does_not_count(frame, kit_values, dx, dy):
    assert crossings(frame, kit_values, region(square(X + dx, Y + dy))) == []


def test_li1_5nm_larger_than_the_via_counts(frame, kit_values):
    assert crossings(frame, kit_values, region(square(X, Y, half=90))) == [(X, Y)]


def test_two_pieces_that_meet_under_the_via_count(frame, kit_values):
    li1 = region(db.Box(X - 85, Y - 85, X, Y + 85), db.Box(X, Y - 85, X + 85, Y + 85))
    assert crossings(frame, kit_values, li1) == [(X, Y)]


def test_two_pieces_with_a_gap_under_the_via_do_not_count(frame, kit_values):
    li1 = region(db.Box(X - 85, Y - 85, X - 5, Y + 85), db.Box(X, Y - 85, X + 85, Y + 85))
    assert crossings(frame, kit_values, li1) == []


def test_li1_of_another_net_does_not_count(frame, kit_values):
    found = generate.usable_crossings("A", {"B": region(square(X, Y))}, rails(), frame, kit_values, WIDTH)
    assert found == []


def test_every_crossing_in_a_long_strip_counts(frame, kit_values):
    strip = region(db.Box(X - 85, 765, X + 85, 1615))
    assert crossings(frame, kit_values, strip) == [(X, 850), (X, 1190), (X, 1530)]


def test_crossing_past_the_cell_width_does_not_count(frame, kit_values):
    strip = region(db.Box(X - 85, Y - 85, 1700, Y + 85))
    found = generate.usable_crossings("A", {"A": strip}, rails(1380), frame, kit_values, 1380)
    assert found == [(X, Y), (1150, Y)]


# VIA MET1 CLEAR OF OTHER NETS
# Another net's met1 0.14 um from the via's met1 leaves the crossing usable; 0.135 um does not.

@pytest.mark.parametrize("box, usable", [
    (db.Box(975, 900, 1200, 1500), True),
    (db.Box(970, 900, 1200, 1500), False),
    (db.Box(200, 900, 405, 1500), True),
    (db.Box(200, 900, 410, 1500), False),
    (db.Box(400, 1445, 1000, 1600), True),
    (db.Box(400, 1440, 1000, 1600), False),
    (db.Box(400, 800, 1000, 935), True),
    (db.Box(400, 800, 1000, 940), False),
], ids=[
    "right-at-0.14", "right-at-0.135", "left-at-0.14", "left-at-0.135",
    "above-at-0.14", "above-at-0.135", "below-at-0.14", "below-at-0.135",
])
def test_other_net_met1_at_met1_2(frame, kit_values, box, usable):
    met1 = rails() | {"B": region(box)}
    assert crossings(frame, kit_values, region(square(X, Y)), met1) == ([(X, Y)] if usable else [])


def test_other_net_met1_1nm_inside_met1_2_does_not_count(frame, kit_values):
    met1 = rails() | {"B": region(db.Box(974, 900, 1200, 1500))}
    assert crossings(frame, kit_values, region(square(X, Y)), met1) == []


def test_own_met1_touching_the_via_counts(frame, kit_values):
    met1 = rails() | {"A": region(db.Box(835, 1075, 1200, 1305))}
    assert crossings(frame, kit_values, region(square(X, Y)), met1) == [(X, Y)]


# At t0 the via's met1 reaches y 0.055 um, inside the VGND rail (up to 0.24 um); at t1 it
# starts at 0.395 um, 0.155 um clear. t7 sits in the VPWR rail likewise.

def test_crossing_at_t0_beside_the_vgnd_rail_does_not_count(frame, kit_values):
    column = region(db.Box(X - 85, 85, X + 85, 595))
    assert crossings(frame, kit_values, column) == [(X, 510)]
    assert generate.usable_crossings("A", {"A": column}, {}, frame, kit_values, WIDTH) == [(X, 170), (X, 510)]


def test_crossing_at_t7_beside_the_vpwr_rail_does_not_count(frame, kit_values):
    column = region(db.Box(X - 85, 2125, X + 85, 2635))
    assert crossings(frame, kit_values, column) == [(X, 2210)]


# BLOCKED TRACKS
# A least-width met1 wire on a track has its edges 0.07 um from it and keeps met1.2, so
# a box blocks a track where it comes within 0.21 um of it, exclusive. Track 3 is at
# y 1.19 um, track 2 at 0.85 um, track 4 at 1.53 um.

@pytest.mark.parametrize("bottom, top, tracks", [
    (1075, 1305, {3}),
    (1060, 1320, {3}),
    (1055, 1325, {2, 3, 4}),
    (1060, 1325, {3, 4}),
    (1055, 1320, {2, 3}),
    (950, 1090, {2, 3}),
], ids=["0.23-on-track", "0.26-on-track", "0.27-on-track", "0.265-upward", "0.265-downward", "between-tracks"])
def test_blocked_tracks(frame, kit_values, bottom, top, tracks):
    assert generate.blocked_tracks([db.Box(0, bottom, 500, top)], frame, kit_values) == tracks


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["low-first", "high-first"])
def test_blocked_tracks_of_two_boxes_join(frame, kit_values, order):
    boxes = [db.Box(0, 1075, 500, 1305), db.Box(800, 1755, 900, 1985)]
    assert generate.blocked_tracks([boxes[index] for index in order], frame, kit_values) == {3, 5}


def test_no_met1_blocks_no_track(frame, kit_values):
    assert generate.blocked_tracks([], frame, kit_values) == set()


# PIN WINDOW
# The inverter's li1 is 0.17 um wide on each column, as wide as the kit's via. A via
# 0.18 um wide, or one 5 nm off the column, overlaps that li1 without lying inside
# it, so each crossing takes a square of the via's own size and the window stays 0.

def drawn(frame, values, via):
    stick = load_stick(INVERTER)
    drawing = generate.draw_stick("inverter", stick, dataclasses.replace(frame, via_li1=via), values,
                                  sorted(stick.pins))
    squares = {(shape.net, shape.y0, shape.x0, shape.x1) for shape in drawing.shapes
               if shape.layer == "li1" and shape.kind == "pin"}
    return drawing.pins, squares


@pytest.mark.parametrize("via", [(-90, -85, 90, 85), (-80, -85, 90, 85)], ids=["wider", "off-column"])
def test_via_overlapping_its_li1_gets_its_own_square(frame, kit_values, via):
    pins, squares = drawn(frame, kit_values, via)
    assert pins == {"A": ("s0.5", [1190], (0, 0)), "Y": ("s2.5", [850, 1190], (0, 0))}
    assert squares == {("A", 1105, via[0], via[2]), ("Y", 765, via[0], via[2]), ("Y", 1105, via[0], via[2])}


def test_via_exactly_at_the_edges_of_its_li1_lies_inside(frame, kit_values):
    # A's gate contact pad and the li1 under Y's mcon at t3 hold the via edge to edge, so only Y at t2 needs a square
    pins, squares = drawn(frame, kit_values, (-85, -85, 85, 85))
    assert pins == {"A": ("s0.5", [1190], (0, 0)), "Y": ("s2.5", [850, 1190], (0, 0))}
    assert squares == {("Y", 765, -85, 85)}


# CELL CHECK
# The inverter stick holds A's one crossing and Y's two, and its Y met1 on t3 blocks
# one track, each just at the limit of row272.

def checked(path, frame, values, outputs=("Y",), met1_tracks=None):
    stick = load_stick(path)
    drawing = generate.draw_stick(path.stem, stick, frame, values, sorted(stick.pins))
    position, width = generate.place(drawing)
    generate.check_rules(drawing, position, width, list(outputs), met1_tracks)
    return drawing, position, width


def test_inverter_at_every_limit_passes(frame, kit_values):
    checked(INVERTER, frame, kit_values)


def one_crossing(edited):
    """The inverter with Y's box, pin and met1 all on t2, which leaves Y one crossing."""
    path = edited(INVERTER, 'Y = ["2:n0 2:p0", "box 2:t2 2.5:t3"]', 'Y = ["2:n0 2:p0", "box 2:t2 2.5:t2"]')
    text = path.read_text().replace('Y = "2.5:t2 t3"', 'Y = "2.5:t2"').replace("2.5:t3* 3.5:t3", "2.5:t2* 3.5:t2")
    path.write_text(text)
    return path


def test_output_with_one_crossing_where_two_are_needed_is_named(frame, kit_values, edited):
    with pytest.raises(BuildError, match=r"inverter: pin Y has 1 grid crossings where a L1M1_PR lands wholly in its li1 .* and needs 2"):
        checked(one_crossing(edited), frame, kit_values)


def test_the_same_pin_as_an_input_passes(frame, kit_values, edited):
    checked(one_crossing(edited), frame, kit_values, outputs=())


def test_input_whose_crossing_meets_another_net_met1_is_named(frame, kit_values, edited):
    # Y's met1 from its drain column ends 0.05 um from the via met1 on A's crossing.
    path = edited(INVERTER, "2.5:t3* 3.5:t3", "2:t3* 3.5:t3")
    with pytest.raises(BuildError, match="inverter: pin A has 0 grid crossings .* and needs 1"):
        checked(path, frame, kit_values)


def test_signal_met1_over_two_tracks_is_named(frame, kit_values, edited):
    # At mid (y 1.16 um) the wire spans 1.045 to 1.275 um, within 0.21 um of t2 and t3.
    path = edited(INVERTER, "2.5:t3* 3.5:t3", "2.5:mid* 3.5:mid")
    with pytest.raises(BuildError, match="inverter: signal met1 of Y blocks tracks t2 t3, more than the 1 allowed"):
        checked(path, frame, kit_values)


def test_signal_met1_over_two_tracks_passes_where_the_template_allows_two(frame, kit_values, edited):
    path = edited(INVERTER, "2.5:t3* 3.5:t3", "2.5:mid* 3.5:mid")
    checked(path, dataclasses.replace(frame, signal_met1_tracks=2), kit_values)


def test_signal_met1_over_two_tracks_passes_where_the_cell_allows_two(frame, kit_values, edited):
    path = edited(INVERTER, "2.5:t3* 3.5:t3", "2.5:mid* 3.5:mid")
    checked(path, frame, kit_values, met1_tracks=2)


def test_cell_allowance_stands_in_for_the_template(frame, kit_values):
    with pytest.raises(BuildError, match="inverter: signal met1 of Y blocks tracks t3, more than the 0 allowed"):
        checked(INVERTER, dataclasses.replace(frame, signal_met1_tracks=2), kit_values, met1_tracks=0)


def test_signal_met1_where_the_template_allows_none_is_named(frame, kit_values):
    with pytest.raises(BuildError, match="inverter: signal met1 of Y blocks tracks t3, more than the 0 allowed"):
        checked(INVERTER, dataclasses.replace(frame, signal_met1_tracks=0), kit_values)


def test_pin_square_apart_from_its_net_is_named(frame, kit_values, edited):
    # Without the box, li.3 keeps Y's via squares at slot 2.5 off the drain strip.
    path = edited(INVERTER, 'Y = ["2:n0 2:p0", "box 2:t2 2.5:t3"]', 'Y = ["2:n0 2:p0"]')
    with pytest.raises(BuildError, match=r"inverter: pin Y: the via square at \d\.\d{3} um touches no li1 of Y"):
        checked(path, frame, kit_values)
