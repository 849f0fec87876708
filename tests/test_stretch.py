import dataclasses
import os
import time

import klayout.db as db
import pytest

from mixvth import generate, implants, library, retarget, stretch
from mixvth.compact import RuleValues
from mixvth.errors import BuildError

CELLS = ("INV_1", "AND2_MT", "MUX2_TG", "EBUFN_2", "TAP", "FILL")
QUANTUM = 340


# FIXTURES

@pytest.fixture(scope="module")
def table(kit_table):
    return kit_table


@pytest.fixture(scope="module")
def values(table):
    return RuleValues(table)


@pytest.fixture(scope="module")
def target(table):
    return library.load("mv12t", table)


@pytest.fixture(scope="module")
def source_library(table, values, tmp_path_factory):
    # Generate the source layouts as make gds LIB=mv272 does, so that these tests need no build.
    build = tmp_path_factory.mktemp("build")
    source = library.load("mv272", table, build=build)
    generate.generate_library(source, values, source.folder("gds"))
    return source


@pytest.fixture(scope="module")
def inverter(source_library, table):
    layout = db.Layout()
    layout.read(str(source_library.folder("gds") / "mv272__INV_1.gds"))
    return stretch.read_source(layout, "mv272__INV_1", table, source_library.frame)


@pytest.fixture(scope="module")
def retargeted_inverter(source_library, target, values, tmp_path_factory):
    out = tmp_path_factory.mktemp("mv12t")
    result, = retarget.retarget_library(source_library, target, values, out, cells=["INV_1"], report=lambda line: None)
    return result


# HELPERS

def made_up(**layers):
    """A 1.38 by 2.72 um source of boxes in nm, by layer."""
    shapes = {layer: db.Region([db.Box(*box) for box in boxes]) for layer, boxes in layers.items()}
    return stretch.Source("case", 1380, 2720, shapes)


def plan(source, bounds, target, values, height=None):
    frame = target.frame if height is None else dataclasses.replace(target.frame, height=height)
    lines = stretch.Lines(source, target.frame.rail_li, values, {})
    return stretch.plan_cuts(source, frame, bounds, [], lines, QUANTUM)


def move(cuts, y):
    return stretch.shift(cuts, y) - y


def least(y, nm, rule="difftap.8"):
    return stretch.Bound(y, nm, None, rule)


def most(y, nm, rule="difftap.9"):
    return stretch.Bound(y, None, nm, rule)


def boundary(path, table):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*table.layer("prbndry")))).bbox()


def layout_with(table, shapes, width=1380, height=2720):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    cell.shapes(layout.layer(*table.layer("prbndry"))).insert(db.Box(0, 0, width, height))
    for layer, shape in shapes:
        cell.shapes(layout.layer(*table.layer(layer))).insert(shape)
    return layout


# Poly across every line below 1.15 um makes those cuts dear, so the plan moves the point there
# as little as its bounds allow; poly across every line above makes it move the point as far as it may.
DEAR_BELOW = {"poly": [(0, 0, 1000, 1150)]}
DEAR_ABOVE = {"poly": [(0, 1150, 1000, 2720)]}


# SHIFT

def test_point_at_a_cut_stays():
    assert stretch.shift([stretch.Cut(1000, 340)], 1000) == 1000


def test_point_a_nanometre_above_a_cut_moves():
    assert stretch.shift([stretch.Cut(1000, 340)], 1001) == 1341


def test_moves_of_two_cuts_add():
    cuts = [stretch.Cut(500, 340), stretch.Cut(1000, 680)]
    assert [stretch.shift(cuts, y) for y in (500, 501, 1001)] == [500, 841, 2021]


# PLAN OF CUTS

@pytest.mark.parametrize("nm, expected", [(340, 340), (341, 680)], ids=["one-quantum", "a-nanometre-past"])
def test_least_move_rounds_up_to_whole_quanta(nm, expected, target, values):
    cuts = plan(made_up(**DEAR_BELOW), [least(1150, nm)], target, values)
    assert move(cuts, 1150) == expected
    assert move(cuts, 2720) == 1360


@pytest.mark.parametrize("nm, expected", [(680, 680), (679, 340)], ids=["two-quanta", "a-nanometre-under"])
def test_most_move_rounds_down_to_whole_quanta(nm, expected, target, values):
    cuts = plan(made_up(**DEAR_ABOVE), [most(1150, nm)], target, values)
    assert move(cuts, 1150) == expected


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["greater-first", "greater-last"])
def test_greatest_least_move_holds(order, target, values):
    bounds = [least(1150, 341, "difftap.8"), least(1150, 340, "hvtp.3")]
    cuts = plan(made_up(**DEAR_BELOW), [bounds[index] for index in order], target, values)
    assert move(cuts, 1150) == 680


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["lesser-first", "lesser-last"])
def test_least_most_move_holds(order, target, values):
    bounds = [most(1150, 679, "difftap.9"), most(1150, 680, "hvtp.3")]
    cuts = plan(made_up(**DEAR_ABOVE), [bounds[index] for index in order], target, values)
    assert move(cuts, 1150) == 340


def test_contradicting_bounds_name_both_rules(target, values):
    with pytest.raises(BuildError) as error:
        plan(made_up(), [least(1150, 700, "difftap.8"), most(1150, 600, "hvtp.3")], target, values)
    assert "y 1.150 um" in str(error.value)
    assert "difftap.8" in str(error.value) and "hvtp.3" in str(error.value)


def test_band_without_a_legal_cut_is_named(target, values):
    source = made_up(licon1=[(100, 900, 270, 2100)])
    with pytest.raises(BuildError, match=r"band 1\.000 to 2\.000 um has no legal cut"):
        plan(source, [most(1000, 0), least(2000, 340)], target, values)


# Between the points at 1.15 and 1.55 um only 1.30 um (crossing the first poly) and 1.40 um
# (crossing the second) are legal; the licon1 box makes its own lower edge at 1.25 um illegal.
@pytest.mark.parametrize("first, second, expected", [
    (100, 300, 1300),
    (300, 100, 1400),
    (200, 200, 1300),
], ids=["lower-cheaper", "upper-cheaper", "equal-costs"])
def test_cheapest_cut_is_chosen(first, second, expected, target, values):
    source = made_up(
        poly=[(0, 1000, first, 1400), (600, 1400, 600 + second, 1700)],
        licon1=[(1200, 1250, 1370, 1300)],
    )
    cuts = plan(source, [most(1150, 0), least(1550, 1360)], target, values)
    assert cuts == [stretch.Cut(expected, 1360)]


@pytest.mark.parametrize("height", [4079, 4081, 2380], ids=["a-nanometre-under", "a-nanometre-over", "below-source"])
def test_target_height_off_the_quanta_is_refused(height, target, values):
    with pytest.raises(BuildError, match=r"is not a whole number of 0\.340 um track moves"):
        plan(made_up(), [], target, values, height=height)


# SOURCE READER

def test_plain_boundary_reads(table, source_library):
    source = stretch.read_source(layout_with(table, []), "case", table, source_library.frame)
    assert (source.width, source.height) == (1380, 2720)


def test_untaken_layer_is_refused_by_name(table, source_library):
    layout = layout_with(table, [("met2", db.Box(100, 1000, 400, 1300))])
    with pytest.raises(BuildError, match=r"case: \(100,1000;100,1300;400,1300;400,1000\) on layer met2 \(69/20\) is on no layer"):
        stretch.read_source(layout, "case", table, source_library.frame)


def test_bevel_is_refused_with_its_layer(table, source_library):
    bevel = db.Polygon([db.Point(200, 1000), db.Point(500, 1000), db.Point(500, 1300)])
    with pytest.raises(BuildError, match="on layer poly is not Manhattan"):
        stretch.read_source(layout_with(table, [("poly", bevel)]), "case", table, source_library.frame)


@pytest.mark.parametrize("height", [2719, 2721])
def test_boundary_of_another_height_is_refused(height, table, source_library):
    with pytest.raises(BuildError, match=r"prbndry .* is not a box from the origin 2\.720 um high"):
        stretch.read_source(layout_with(table, [], height=height), "case", table, source_library.frame)


@pytest.mark.parametrize("width", [1379, 1381])
def test_width_between_sites_is_refused(width, table, source_library):
    with pytest.raises(BuildError, match="is not a whole number of unithd sites"):
        stretch.read_source(layout_with(table, [], width=width), "case", table, source_library.frame)


@pytest.mark.parametrize("y, refused", [(1190, False), (1189, True), (1191, True)])
def test_pin_off_the_track_grid_is_refused(y, refused, target):
    source = made_up()
    source.texts["li1.label"] = [db.Text("A", db.Trans(db.Vector(690, y)))]
    if refused:
        with pytest.raises(BuildError, match=r"pin A at y .* is off the 0\.340 um track grid"):
            stretch.pin_points(source, target.frame)
    else:
        assert stretch.pin_points(source, target.frame) == [y]


# INV_1
# Hand values from the study of the stretch: the p diffusion starts at 1.485 um and must clear
# the n-well edge at 2.04 um by difftap.8 (0.18), 2.22 - 1.485 = 0.735 um. The pfet gate tops out
# at 2.485 um, and its island (hvtp.3, 0.18) stays half of hvtp.2 (0.19) below 4.08 um,
# 3.71 - 2.485 = 1.225 um. The n diffusion tops out at 0.885 um (read from the layout) and
# stays difftap.9 (0.34) below the edge, 1.70 - 0.885 = 0.815 um.

def test_inverter_diffusion_bounds_match_the_study(inverter, target, values):
    bounds = {(bound.y, bound.least, bound.most) for bound in stretch.device_bounds(inverter, target.frame, values)}
    assert bounds == {(1485, 735, None), (885, None, 815)}


def test_inverter_island_bound_matches_the_study(inverter, target, values):
    gate = (inverter.region("poly") & inverter.region("diff") & inverter.region("nwell")).bbox()
    bounds = stretch.island_bounds({"hvtp": [gate]}, inverter, target.frame, implants.enclosures(values))
    assert [(bound.y, bound.most) for bound in bounds if bound.most is not None] == [(2485, 1225)]


def test_inverter_cuts_move_the_pfet_by_three_tracks(retargeted_inverter):
    cuts = retargeted_inverter.cuts
    assert move(cuts, 1485) == move(cuts, 2485) == 1020


def test_inverter_cuts_move_the_nfet_by_at_most_two_tracks(retargeted_inverter):
    cuts = retargeted_inverter.cuts
    moved = move(cuts, 235)
    assert move(cuts, 885) == moved
    assert moved % QUANTUM == 0 and 0 <= moved <= 680


def test_inverter_pins_land_on_the_track_grid(retargeted_inverter, table, target):
    writer = retargeted_inverter.writer
    shapes = writer.cell.shapes(writer.layout.layer(*table.layer("li1.label")))
    labels = {shape.text.string: shape.text.trans.disp.y for shape in shapes.each() if shape.is_text()}
    assert labels.keys() == {"A", "Y"}
    assert all(0 <= y <= 4080 and (y - target.frame.grid_y0) % target.frame.grid_dy == 0 for y in labels.values())


# WHOLE LIBRARY

def test_six_cells_retarget_in_under_ten_seconds(source_library, target, values, table, tmp_path):
    # Hold the process to one CPU, as the time limit is for one core.
    cpus = os.sched_getaffinity(0)
    os.sched_setaffinity(0, {min(cpus)})
    try:
        started = time.perf_counter()
        retarget.retarget_library(source_library, target, values, tmp_path, report=lambda line: None)
        seconds = time.perf_counter() - started
    finally:
        os.sched_setaffinity(0, cpus)

    assert sorted(path.name for path in tmp_path.glob("*.gds")) == sorted(f"mv12t__{cell}.gds" for cell in CELLS)
    for cell in CELLS:
        made = boundary(tmp_path / f"mv12t__{cell}.gds", table)
        source = boundary(source_library.folder("gds") / f"mv272__{cell}.gds", table)
        assert (made.width(), made.height()) == (source.width(), 4080), cell
    assert seconds < 10


# SHAPES OF OTHER HANDS

def test_bent_diffusion_grows_across_a_cut_and_stays_manhattan():
    bent = db.Polygon([db.Point(x, y) for x, y in ((200, 300), (800, 300), (800, 600), (500, 600), (500, 1200), (200, 1200))])
    source = stretch.Source("case", 1380, 2720, {"diff": db.Region(bent)})
    shapes, _ = stretch.apply(source, [stretch.Cut(900, 340)], db.Region())
    moved = next(shapes["diff"].each())
    assert moved.is_rectilinear()
    assert sorted((point.x, point.y) for point in moved.each_point_hull()) == [
        (200, 300), (200, 1540), (500, 600), (500, 1540), (800, 300), (800, 600),
    ]
