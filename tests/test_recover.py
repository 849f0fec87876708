import csv
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from mixvth import generate, library, recover
from mixvth.errors import BuildError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "recover"


@pytest.fixture(scope="module")
def table(kit_table):
    return kit_table


@pytest.fixture()
def inverter(table, kit_values):
    return generate.generate_cell(library.load("mv272", table), "INV_1", kit_values)


# EXTRACTION

def test_inverter_devices_and_types(inverter, table):
    netlist, _ = recover.extract(inverter.layout, "mv272__INV_1", table)
    circuit = netlist.circuit_by_name("mv272__INV_1")
    found = sorted(
        (device.device_class().name, round(device.parameter("W"), 3), round(device.parameter("L"), 3))
        for device in circuit.each_device()
    )
    assert found == [(recover.NFET, 0.65, 0.15), (recover.PFET_HVT, 1.0, 0.15)]
    assert sorted(pin.name() for pin in circuit.each_pin()) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_lvtn_marks_an_nfet_low_threshold(inverter, table):
    layout, cell = inverter.layout, inverter.cell
    diffusion = db.Region(cell.shapes(layout.layer(*table.layer("diff"))))
    cell.shapes(layout.layer(*table.layer("lvtn"))).insert(diffusion.bbox().enlarged(200, 0) & db.Box(0, 0, 10**6, 1000))
    netlist, _ = recover.extract(layout, "mv272__INV_1", table)
    models = sorted(device.device_class().name for device in netlist.circuit_by_name("mv272__INV_1").each_device())
    assert models == [recover.NFET_LVT, recover.PFET_HVT]


# COMPARISON

def test_inverter_matches_its_schematic(inverter, table):
    recover.check_against_schematic(inverter.layout, "mv272__INV_1", ROOT / "cells" / "src" / "INV_1.cdl", table)


def test_open_output_fails_naming_the_cell(inverter, table):
    layout, cell = inverter.layout, inverter.cell
    li1 = layout.layer(*table.layer("li1"))
    region = db.Region(cell.shapes(li1))
    cut = db.Box(0, 950, 10**6, 1050)
    cell.shapes(li1).clear()
    cell.shapes(li1).insert(region - db.Region(cut))
    with pytest.raises(BuildError, match="layout of mv272__INV_1 differs from its schematic"):
        recover.check_against_schematic(layout, "mv272__INV_1", ROOT / "cells" / "src" / "INV_1.cdl", table)


def test_wrong_width_in_schematic_fails(inverter, table):
    with pytest.raises(BuildError, match="differs from its schematic"):
        recover.check_against_schematic(inverter.layout, "mv272__INV_1", CASES / "inverter_wide.cdl", table)


def test_unknown_model_names_the_device():
    with pytest.raises(BuildError, match="MN.*nokit_nfet"):
        recover.read_schematic(CASES / "inverter_nokit.cdl")


def test_missing_schematic_names_the_file(tmp_path):
    with pytest.raises(BuildError, match="absent.cdl: schematic not found"):
        recover.read_schematic(tmp_path / "absent.cdl")


def test_schematic_without_the_cell_names_it(inverter, table):
    with pytest.raises(BuildError, match="has no .subckt mv272__INV_1"):
        recover.check_against_schematic(inverter.layout, "mv272__INV_1", ROOT / "cells" / "src" / "TAP.cdl", table)


# PAIRING

def _pair(layout, cell_name, schematic, table):
    extracted, _ = recover.extract(layout, cell_name, table)
    return recover.pair(extracted, recover.read_schematic(schematic), cell_name, schematic)


def _pairing_table(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = {}
    for row in csv.DictReader(lines):
        assert row["name"] not in rows, f"{path.name}: {row['name']} twice"
        rows[row["name"]] = row
    return rows


@pytest.fixture()
def mux(table, kit_values):
    return generate.generate_cell(library.load("mv272", table), "MUX2_TG", kit_values)


def test_mux_pairs_as_its_table(mux, table):
    expected = _pairing_table(CASES / "MUX2_TG_pairing.csv")
    devices = _pair(mux.layout, "mv272__MUX2_TG", ROOT / "cells" / "src" / "MUX2_TG.cdl", table)
    assert sorted(device.name for device in devices) == sorted(expected)
    for device in devices:
        row = expected[device.name]
        assert device.model == row["model"], device.name
        found = (device.width, device.length, device.x, device.y)
        wanted = tuple(float(row[key]) for key in ("w", "l", "x", "y"))
        assert found == pytest.approx(wanted, abs=0.001), device.name


# Parallel fingers are alike to the comparer, so either finger may take either
# gate. The test holds each pair of fingers to its two gates as a set; the gates
# were read from the output columns of the built mv272__EBUFN_2.
def test_parallel_fingers_take_their_gates_either_way(table, kit_values):
    writer = generate.generate_cell(library.load("mv272", table), "EBUFN_2", kit_values)
    devices = _pair(writer.layout, "mv272__EBUFN_2", ROOT / "cells" / "src" / "EBUFN_2.cdl", table)
    places = {device.name: (round(device.x, 3), round(device.y, 3)) for device in devices}
    assert len(devices) == 14 and len(set(places.values())) == 14
    assert {places["MPZ0"], places["MPZ1"]} == {(0.495, 1.985), (0.925, 1.985)}
    assert {places["MNZ0"], places["MNZ1"]} == {(4.56, 0.56), (4.99, 0.56)}


# BAD INPUT

DIFFERS = "layout of mv272__MUX2_TG differs from its schematic: "

MUX_CASES = [
    ("mux_extra_device.cdl", "device MNE of the schematic (W/L 0.420/0.150) matches no drawn device"),
    ("mux_extra_finger.cdl", "device MNX2 of the schematic (W/L 0.650/0.150) matches no drawn device"),
    ("mux_missing_device.cdl", "the sky130_fd_pr__pfet_01v8_hvt drawn at x 4.065 y 1.985 um (W/L 1.000/0.150) matches no schematic device"),
    ("mux_moved_source.cdl", "device MNT0 is not matched by the one drawn at x 0.925 y 0.445 um"),
    ("mux_wide.cdl", "device MNX W/L 0.660/0.150 is drawn 0.650/0.150 at x 4.065 y 0.560 um"),
    ("mux_long.cdl", "device MNX W/L 0.650/0.160 is drawn 0.650/0.150 at x 4.065 y 0.560 um"),
    (
        "mux_standard_pfet.cdl",
        "device MPX of sky130_fd_pr__pfet_01v8 is drawn as sky130_fd_pr__pfet_01v8_hvt at x 4.065 y 1.985 um",
    ),
]


@pytest.mark.parametrize("case, says", MUX_CASES, ids=[case for case, _ in MUX_CASES])
def test_mux_schematic_that_differs_is_refused(mux, table, case, says):
    with pytest.raises(BuildError) as refused:
        _pair(mux.layout, "mv272__MUX2_TG", CASES / case, table)
    assert DIFFERS in str(refused.value)
    assert says in str(refused.value)


# A changed rail can mismatch more nets than the message holds, so devices come first.
def test_moved_rail_names_devices(mux, table):
    with pytest.raises(BuildError, match=re.escape(DIFFERS) + r"device M\w+ is not matched by the one drawn at x"):
        _pair(mux.layout, "mv272__MUX2_TG", CASES / "mux_rail_moved.cdl", table)


@pytest.mark.xfail(
    strict=True,
    reason="MPX's source moves from VPWR to A0; the comparer then matches no device around it and names the "
    "devices it could not match, not MPX",
)
def test_moved_rail_names_the_device_that_moved(mux, table):
    with pytest.raises(BuildError, match=re.escape(DIFFERS) + ".*device MPX"):
        _pair(mux.layout, "mv272__MUX2_TG", CASES / "mux_rail_moved.cdl", table)


def test_gate_cut_open_names_the_drawn_device(mux, table):
    layout, cell = mux.layout, mux.cell
    poly = layout.layer(*table.layer("poly"))
    region = db.Region(cell.shapes(poly))
    cut = db.Box(3950, 1350, 4200, 1450)
    assert not (region & db.Region(cut)).is_empty()
    cell.shapes(poly).clear()
    cell.shapes(poly).insert(region - db.Region(cut))
    says = DIFFERS + "device MPX is not matched by the one drawn at x 4.065 y 1.985 um"
    with pytest.raises(BuildError, match=re.escape(says)):
        _pair(mux.layout, "mv272__MUX2_TG", ROOT / "cells" / "src" / "MUX2_TG.cdl", table)


def test_pairing_against_a_schematic_without_the_cell(mux, table):
    with pytest.raises(BuildError, match="TAP.cdl: has no .subckt mv272__MUX2_TG"):
        _pair(mux.layout, "mv272__MUX2_TG", ROOT / "cells" / "src" / "TAP.cdl", table)


def test_pairing_against_a_missing_schematic(mux, table, tmp_path):
    with pytest.raises(BuildError, match="absent.cdl: schematic not found"):
        _pair(mux.layout, "mv272__MUX2_TG", tmp_path / "absent.cdl", table)


# SIZE TOLERANCE

# The inverter's nfet is drawn 0.65 um wide; each case is 0.1 nm inside or past the tolerance.
INSIDE = [("inverter_wider_inside.cdl", 0.6509), ("inverter_narrower_inside.cdl", 0.6491)]
PAST = [("inverter_wider_past.cdl", 0.6511), ("inverter_narrower_past.cdl", 0.6489)]


def _schematic_width(path):
    line = next(line for line in path.read_text().splitlines() if line.startswith("MN "))
    return float(re.search(r"w=(\S+)", line).group(1))


@pytest.mark.parametrize("case, width", INSIDE, ids=[case for case, _ in INSIDE])
def test_width_inside_tolerance_pairs(inverter, table, case, width):
    assert _schematic_width(CASES / case) == width
    assert abs(width - 0.65) < recover.SIZE_TOLERANCE
    devices = _pair(inverter.layout, "mv272__INV_1", CASES / case, table)
    assert [device.name for device in devices] == ["MN", "MP"]


@pytest.mark.parametrize("case, width", PAST, ids=[case for case, _ in PAST])
def test_width_past_tolerance_is_refused(inverter, table, case, width):
    assert _schematic_width(CASES / case) == width
    assert abs(width - 0.65) > recover.SIZE_TOLERANCE
    with pytest.raises(BuildError, match="layout of mv272__INV_1 differs from its schematic: device MN "):
        _pair(inverter.layout, "mv272__INV_1", CASES / case, table)


# OTHER HANDS

OTHER_HANDS = ROOT / "tests" / "cases" / "retarget" / "other_hands.py"


def _other_hands(source, out):
    return subprocess.run(
        [sys.executable, str(OTHER_HANDS), "--source", str(source), "--out", str(out)],
        capture_output=True, text=True,
    )


@pytest.fixture()
def and2_source(table, kit_values, tmp_path):
    writer = generate.generate_cell(library.load("mv272", table), "AND2_MT", kit_values)
    path = tmp_path / "mv272__AND2_MT.gds"
    writer.write(path)
    return path


def test_other_hands_cell_pairs_every_device(and2_source, table, tmp_path):
    run = _other_hands(and2_source, tmp_path / "out")
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "out" / "vendor__AND2_JOG.gds"))
    assert [cell.name for cell in layout.each_cell()] == ["vendor__AND2_JOG"]

    # jog and L drawn
    cell = layout.cell("vendor__AND2_JOG")
    li1 = [shape.polygon for shape in cell.shapes(layout.layer(*table.layer("li1"))).each() if shape.is_polygon()]
    assert any(polygon.num_points() == 6 for polygon in li1)
    poly = db.Region(cell.shapes(layout.layer(*table.layer("poly"))))
    assert (poly & db.Region(db.Box(450, 900, 600, 1360))).is_empty()
    assert not (poly & db.Region(db.Box(250, 900, 400, 1360))).is_empty()

    source = db.Layout()
    source.read(str(and2_source))
    found = _pair(layout, "vendor__AND2_JOG", OTHER_HANDS.parent / "vendor__AND2_JOG.cdl", table)
    wanted = _pair(source, "mv272__AND2_MT", ROOT / "cells" / "src" / "AND2_MT.cdl", table)
    assert len(found) == 6
    assert [_rounded(device) for device in found] == [_rounded(device) for device in wanted]


def _rounded(device):
    return (device.name, device.model) + tuple(round(value, 3) for value in (device.width, device.length, device.x, device.y))


def test_other_hands_refuses_a_missing_source(tmp_path):
    run = _other_hands(tmp_path / "absent.gds", tmp_path / "out")
    assert run.returncode == 2
    assert "absent.gds" in run.stderr
    assert not (tmp_path / "out").exists()


def test_other_hands_refuses_a_garbled_source(tmp_path):
    source = tmp_path / "garbled.gds"
    source.write_text("not a stream file\n")
    run = _other_hands(source, tmp_path / "out")
    assert run.returncode == 2
    assert "other_hands: error:" in run.stderr
    assert not (tmp_path / "out").exists()


def test_other_hands_refuses_another_cell(table, kit_values, tmp_path):
    writer = generate.generate_cell(library.load("mv272", table), "INV_1", kit_values)
    source = tmp_path / "mv272__INV_1.gds"
    writer.write(source)
    run = _other_hands(source, tmp_path / "out")
    assert run.returncode == 2
    assert "has no cell mv272__AND2_MT" in run.stderr
    assert not (tmp_path / "out").exists()
