import shutil
from pathlib import Path

import klayout.db as db
import pytest

from mixvth import cli, implants, library, recover, retarget
from mixvth.errors import BuildError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
INVERTER = "mv272__INV_1"
INVERTER_CDL = ROOT / "cells" / "src" / "INV_1.cdl"


def run(arguments, capsys):
    status = cli.main(arguments)
    return status, capsys.readouterr()


@pytest.fixture()
def source(tmp_path, kit_rules_path):
    """A build folder holding the mv272 layouts of INV_1 and TAP."""
    build = tmp_path / "build"
    arguments = ["--lib", "mv272", "--rules", str(kit_rules_path), "--build", str(build)]
    assert cli.main(["generate", "--cells", "INV_1", "TAP", *arguments]) == 0
    return build


def edited_inverter(build, tmp_path, edit):
    """A copy of the built INV_1 with one edit, as a GDS from outside the cell table."""
    layout = db.Layout()
    layout.read(str(build / "mv272" / "gds" / f"{INVERTER}.gds"))
    edit(layout, layout.cell(INVERTER))
    path = tmp_path / "edited" / f"{INVERTER}.gds"
    path.parent.mkdir(exist_ok=True)
    layout.write(str(path))
    return path


def net_shapes(layout, table, net, layer):
    """The shapes of one labelled net of the inverter on a layer."""
    netlist, l2n = recover.extract(layout, INVERTER, table)
    return l2n.shapes_of_net(netlist.circuit_by_name(INVERTER).net_by_name(net), l2n.layer_by_name(layer), True)


def outside(gds, schematic, out, kit_rules_path, capsys):
    return run(["retarget", str(gds), "--cdl", str(schematic), "--to", "mv12t", "--out", str(out),
                "--rules", str(kit_rules_path)], capsys)


def files(folder):
    return sorted(path.name for path in Path(folder).rglob("*") if path.is_file()) if Path(folder).exists() else []


# NORMAL OPERATION

def test_library_prints_a_line_a_cell_and_the_summary(source, kit_rules_path, capsys):
    status, printed = run(["retarget", "--to", "mv12t", "--cells", "INV_1", "TAP",
                           "--rules", str(kit_rules_path), "--build", str(source)], capsys)
    assert status == 0, printed.err
    lines = printed.out.splitlines()
    assert lines[0].startswith("mixvth retarget: mv12t__INV_1 1.380 um wide, cuts ")
    assert lines[1].startswith("mixvth retarget: mv12t__TAP 0.460 um wide, cuts ")
    assert lines[-3].split()[:4] == ["mv12t__INV_1", "1.380", "1.380", "1.50"]
    assert lines[-1].split()[0] == "total"
    assert files(source / "mv12t") == ["mv12t__INV_1.gds", "mv12t__TAP.gds"]


def test_outside_cell_gets_a_gds_and_a_lef_of_the_twelve_track_site(source, tmp_path, kit_rules_path, capsys):
    gds = edited_inverter(source, tmp_path, lambda layout, cell: None)
    status, printed = outside(gds, INVERTER_CDL, tmp_path / "out", kit_rules_path, capsys)
    assert status == 0, printed.err
    assert files(tmp_path / "out") == [f"{INVERTER}.gds", f"{INVERTER}.lef"]
    lef = (tmp_path / "out" / f"{INVERTER}.lef").read_text()
    assert "SIZE 1.380 BY 4.080 ;" in lef and "SITE mv12t_site ;" in lef
    assert "PIN A\n    DIRECTION INPUT ;" in lef and "PIN Y\n    DIRECTION OUTPUT ;" in lef


# BAD INPUT
# Each stops the cell with a message that names it and what is wrong, and leaves no view of it.

def test_source_that_differs_from_its_schematic_is_refused(source, tmp_path, kit_rules_path, capsys):
    gds = edited_inverter(source, tmp_path, lambda layout, cell: None)
    status, printed = outside(gds, CASES / "recover" / "inverter_wide.cdl", tmp_path / "out", kit_rules_path, capsys)
    assert status == 1
    assert "layout of mv272__INV_1 differs from its schematic" in printed.err
    assert "device MP of the schematic (W/L 1.200/0.150) matches no drawn device" in printed.err
    assert "drawn at x 0.815 y 1.985 um (W/L 1.000/0.150) matches no schematic device" in printed.err
    assert files(tmp_path / "out") == []


def test_shape_that_is_not_manhattan_is_named_with_its_layer(source, tmp_path, kit_rules_path, capsys):
    def bevel(layout, cell):
        triangle = db.Polygon([db.Point(100, 1300), db.Point(300, 1300), db.Point(100, 1500)])
        cell.shapes(layout.layer(67, 20)).insert(triangle)

    gds = edited_inverter(source, tmp_path, bevel)
    status, printed = outside(gds, INVERTER_CDL, tmp_path / "out", kit_rules_path, capsys)
    assert status == 1
    assert "mv272__INV_1: shape (100,1300;100,1500;300,1300) on layer li1 is not Manhattan" in printed.err
    assert files(tmp_path / "out") == []


def test_band_without_a_legal_cut_is_named(source, tmp_path, kit_rules_path, kit_table, capsys):
    # A tall licon1 inside the output's li1 column joins nothing new, and bars
    # every cut across the p-to-n gap where the select band edges must move apart.
    def bar(layout, cell):
        column = net_shapes(layout, kit_table, "Y", "li1") & db.Region(db.Box(0, 1000, 1380, 1400))
        cell.shapes(layout.layer(66, 44)).insert(column.merged())

    gds = edited_inverter(source, tmp_path, bar)
    status, printed = outside(gds, INVERTER_CDL, tmp_path / "out", kit_rules_path, capsys)
    assert status == 1
    assert "mv272__INV_1: band 1.015 to 1.355 um has no legal cut" in printed.err
    assert "psdm band edge" in printed.err
    assert files(tmp_path / "out") == []


def test_plan_that_names_a_missing_device_is_refused(source, kit_table, kit_values):
    mv272 = library.load("mv272", kit_table)
    mv12t = library.load("mv12t", kit_table)
    plan = {"MN": recover.NFET, "MP": recover.PFET_HVT, "MQ": recover.NFET}
    with pytest.raises(BuildError, match="mv272__INV_1: the threshold plan names device MQ, which the cell lacks"):
        retarget.retarget_cell(
            source / "mv272" / "gds" / f"{INVERTER}.gds", INVERTER, "mv12t__INV_1", INVERTER_CDL,
            mv272.frame, mv12t.frame, kit_values, mv12t.cells["INV_1"]["ports"], plan=plan,
        )


def test_plan_that_leaves_a_device_untyped_is_refused(source, kit_table, kit_values):
    mv272 = library.load("mv272", kit_table)
    mv12t = library.load("mv12t", kit_table)
    with pytest.raises(BuildError, match="the threshold plan gives device MP no type"):
        retarget.retarget_cell(
            source / "mv272" / "gds" / f"{INVERTER}.gds", INVERTER, "mv12t__INV_1", INVERTER_CDL,
            mv272.frame, mv12t.frame, kit_values, mv12t.cells["INV_1"]["ports"], plan={"MN": recover.NFET},
        )


@pytest.mark.parametrize("old, new, bound", [
    ("nwell_bottom = 2.04", "nwell_bottom = 2.38", "difftap.8, the p diffusion at y 1.485 to 2.485 um needs a move of at least 1.360 um"),
    ('height = 4.08                  # 12 tracks of 0.34 um', "height = 3.74",
     "the psdm band edge at y 2.375 um of track12.toml needs a move of at least 1.020 um"),
])
def test_template_that_cannot_hold_the_pfets_is_refused(old, new, bound, source, tmp_path, monkeypatch, kit_rules_path, capsys):
    project = tmp_path / "project"
    for folder in ("templates", "cells"):
        shutil.copytree(ROOT / folder, project / folder)
    template = project / "templates" / "track12.toml"
    text = template.read_text()
    assert text.count(old) == 1
    text = text.replace(old, new)
    if new == "height = 3.74":
        text = text.replace("tracks = 12", "tracks = 11")
    template.write_text(text)
    monkeypatch.setattr(library, "ROOT", project)

    stale = source / "mv12t" / "gds" / "mv12t__OLD.gds"
    stale.parent.mkdir(parents=True)
    stale.write_text("left by an earlier build\n")
    status, printed = run(["retarget", "--to", "mv12t", "--cells", "INV_1", "TAP",
                           "--rules", str(kit_rules_path), "--build", str(source)], capsys)
    assert status == 1
    assert f"mv272__INV_1: {bound}" in printed.err
    assert "and hvtp.3 and half of hvtp.2, the hvtp island of the gate at y 1.485 um allows at most" in printed.err
    assert files(source / "mv12t") == []


def test_pin_that_loses_its_crossings_is_refused(source, tmp_path, kit_rules_path, kit_table, capsys):
    # Floating met1 over the input's li1 joins no net, but the router's via on A
    # would no longer keep met1.2 from it.
    def cover(layout, cell):
        area = net_shapes(layout, kit_table, "A", "li1").bbox()
        cell.shapes(layout.layer(68, 20)).insert(area.enlarged(200, 0))

    gds = edited_inverter(source, tmp_path, cover)
    status, printed = outside(gds, INVERTER_CDL, tmp_path / "out", kit_rules_path, capsys)
    assert status == 1
    assert "mv272__INV_1: pin A has 0 grid crossings where a L1M1_PR lands wholly in its li1" in printed.err
    assert files(tmp_path / "out") == []


# THE RETARGETER'S OWN INVARIANT

def test_layout_that_loses_its_islands_breaks_the_invariant(source, kit_table, kit_values, monkeypatch):
    mv272 = library.load("mv272", kit_table)
    mv12t = library.load("mv12t", kit_table)
    monkeypatch.setattr(implants, "islands", lambda *arguments: {})
    with pytest.raises(BuildError, match="mv272__INV_1: the retargeted layout breaks the retargeter's invariant: .*MP"):
        retarget.retarget_cell(
            source / "mv272" / "gds" / f"{INVERTER}.gds", INVERTER, "mv12t__INV_1", INVERTER_CDL,
            mv272.frame, mv12t.frame, kit_values, mv12t.cells["INV_1"]["ports"],
        )


# COMMAND LINE

@pytest.mark.parametrize("arguments, says", [
    (["--cdl", "x.cdl"], "--cdl and --out go with a GDS file from outside the cell table"),
    (["absent.gds"], "needs --cdl and --out"),
])
def test_command_refuses_a_half_given_outside_cell(arguments, says, kit_rules_path, capsys):
    status, printed = run(["retarget", *arguments, "--to", "mv12t", "--rules", str(kit_rules_path)], capsys)
    assert status == 1
    assert says in printed.err


def test_missing_outside_gds_is_named(tmp_path, kit_rules_path, capsys):
    status, printed = outside(tmp_path / "absent.gds", INVERTER_CDL, tmp_path / "out", kit_rules_path, capsys)
    assert status == 1
    assert "absent.gds: layout not found" in printed.err
