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
