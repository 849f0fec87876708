import os
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from mixvth import benches, cli, rules
from mixvth.benches import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "benches"
TIE_CASE = CASES / "tie_case.toml"
SMALL_TECH = CASES / "small.tech"
LIMITS = ROOT / "signoff" / "wells.limits.toml"

# The kit's nominal values in ohms, from the extract section of its Magic tech file
NSC, PSC = 185.0, 585.0
NSD, PSD = 120.0, 197.0

KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


# HELPERS

def draw(path, table, nwell_licons=3, substrate_licons=2, drop=(), extra=None):
    """The hand-drawn tap cell of tie_case.toml with the licons asked for."""
    case = tomllib.loads(TIE_CASE.read_text())
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["cell"])

    boxes = {name: list(shapes) for name, shapes in case["layers"].items() if name not in drop}
    boxes["licon1"] = case["licons"]["nwell"][:nwell_licons] + case["licons"]["substrate"][:substrate_licons]
    for name, shapes in (extra or {}).items():
        boxes.setdefault(name, []).extend(shapes)
    for name, shapes in boxes.items():
        index = layout.layer(*table.layer(name))
        for x0, y0, x1, y1 in shapes:
            cell.shapes(index).insert(db.Box(x0, y0, x1, y1))

    for name, labels in case["labels"].items():
        index = layout.layer(*table.layer(name))
        for text, (x, y) in labels.items():
            cell.shapes(index).insert(db.Text(text, db.Trans(db.Vector(x, y))))

    layout.write(str(path))
    return path


def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's tap cell cannot be found")
    pdk = os.environ.get("PDK") or "sky130A"
    return Path(root) / pdk / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"


def limit(row):
    for spec in tomllib.loads(LIMITS.read_text())["spec"]:
        if spec["name"] == row:
            return spec["max"]
    pytest.fail(f"{LIMITS.name} has no [[spec]] row {row}")


@pytest.fixture(scope="session")
def kit():
    return benches.kit_resistance(rules.kit_files()[0])


# KIT RESISTANCES

def test_kit_gives_the_tap_resistances(kit):
    assert kit.of(benches.TIE_KINDS[0]) == (NSC, NSD)
    assert kit.of(benches.TIE_KINDS[1]) == (PSC, PSD)


def test_nominal_variant_is_taken():
    small = benches.kit_resistance(SMALL_TECH)
    assert (small.contact["nsc"], small.sheet["nsd"]) == (150.0, 100.0)
    assert (small.contact["psc"], small.sheet["psd"]) == (500.0, 200.0)


def test_contact_only_in_a_corner_variant_is_named(edited):
    tech = edited(SMALL_TECH, " contact ndc,nsc 150000\n", "")
    small = benches.kit_resistance(tech)
    with pytest.raises(BenchError, match="no nominal contact resistance for nsc"):
        small.of(benches.TIE_KINDS[0])


def test_resistance_given_twice_is_named(edited):
    tech = edited(SMALL_TECH, " contact pdc,psc 500000\n", " contact pdc,psc 500000\n contact psc 400000\n")
    with pytest.raises(BenchError, match=r"small\.tech:\d+: contact resistance of psc is given twice"):
        benches.kit_resistance(tech)


def test_garbled_resistance_is_named(edited):
    tech = edited(SMALL_TECH, "resist (*pdiff,*psd)/active 200000", "resist (*pdiff,*psd)/active 2e5k")
    with pytest.raises(BenchError, match=r"small\.tech:\d+: resist line has no resistance"):
        benches.kit_resistance(tech)


def test_tech_without_extract_section_is_named(edited):
    tech = edited(SMALL_TECH, "extract\n", "cifinput\n")
    with pytest.raises(BenchError, match="has no extract section"):
        benches.kit_resistance(tech)


def test_missing_tech_is_named(tmp_path):
    with pytest.raises(BenchError, match="Magic tech file not found"):
        benches.kit_resistance(tmp_path / "absent.tech")


# TIE RESISTANCE

def test_hand_drawn_tap_matches_the_hand_calculation(kit_table, kit, tmp_path):
    ties = benches.well_ties(draw(tmp_path / "tie.gds", kit_table), kit_table, kit)

    # three licons on the n-tap and two on the p-tap, each on one square of its diffusion
    assert ties["nwell"].licons == 3
    assert ties["nwell"].ohm == pytest.approx((185 + 120) / 3)
    assert ties["substrate"].licons == 2
    assert ties["substrate"].ohm == pytest.approx((585 + 197) / 2)


@pytest.mark.parametrize("nwell_licons, substrate_licons", [(3, 1), (1, 2)])
def test_each_tie_counts_its_own_licons(kit_table, kit, tmp_path, nwell_licons, substrate_licons):
    gds = draw(tmp_path / "tie.gds", kit_table, nwell_licons, substrate_licons)
    ties = benches.well_ties(gds, kit_table, kit)
    assert ties["nwell"].ohm == pytest.approx((NSC + NSD) / nwell_licons)
    assert ties["substrate"].ohm == pytest.approx((PSC + PSD) / substrate_licons)


def test_kit_tap_sets_the_limits(kit_table, kit):
    ties = benches.well_ties(kit_gds(), kit_table, kit, cell=KIT_TAP)
    assert (ties["nwell"].licons, ties["substrate"].licons) == (2, 1)
    assert limit("tap_nwell_tie") == pytest.approx(ties["nwell"].ohm)
    assert limit("tap_substrate_tie") == pytest.approx(ties["substrate"].ohm)


def test_one_licon_short_of_the_kit_tap_is_past_the_limit(kit_table, kit, tmp_path):
    at_limit = benches.well_ties(draw(tmp_path / "two.gds", kit_table, nwell_licons=2), kit_table, kit)
    past = benches.well_ties(draw(tmp_path / "one.gds", kit_table, nwell_licons=1), kit_table, kit)
    assert at_limit["nwell"].ohm <= limit("tap_nwell_tie")
    assert past["nwell"].ohm > limit("tap_nwell_tie")


@pytest.mark.parametrize("kind, counts", [("nwell", (0, 2)), ("substrate", (3, 0))])
def test_tap_without_licon_is_named(kit_table, kit, tmp_path, kind, counts):
    gds = draw(tmp_path / "tie.gds", kit_table, *counts)
    with pytest.raises(BenchError, match=f"no licon in the {kind} tap"):
        benches.well_ties(gds, kit_table, kit)


def test_layout_without_tap_diffusion_is_named(kit_table, kit, tmp_path):
    gds = draw(tmp_path / "tie.gds", kit_table, 0, 0, drop=("tap",))
    with pytest.raises(BenchError, match="no tap diffusion for the nwell tie"):
        benches.well_ties(gds, kit_table, kit)


def test_layout_without_nwell_has_no_nwell_tie(kit_table, kit, tmp_path):
    gds = draw(tmp_path / "tie.gds", kit_table, 0, drop=("nwell",))
    with pytest.raises(BenchError, match="no tap diffusion for the nwell tie"):
        benches.well_ties(gds, kit_table, kit)


def test_tap_astride_the_well_edge_is_named(kit_table, kit, tmp_path):
    gds = draw(tmp_path / "tie.gds", kit_table, extra={"tap": [[135, 1200, 325, 1400]]})
    with pytest.raises(BenchError, match=r"tap diffusion at \(0\.135, 1\.2\) um lies partly in the n-well"):
        benches.well_ties(gds, kit_table, kit)


def test_tap_outside_its_implant_is_named(kit_table, kit, tmp_path):
    gds = draw(tmp_path / "tie.gds", kit_table, drop=("psdm",))
    with pytest.raises(BenchError, match="substrate tap at .* is not inside psdm"):
        benches.well_ties(gds, kit_table, kit)


def test_licon_partly_on_the_tap_is_named(kit_table, kit, tmp_path):
    gds = draw(tmp_path / "tie.gds", kit_table, extra={"licon1": [[145, 2450, 315, 2620]]})
    with pytest.raises(BenchError, match="licon at .* lies partly on the nwell tap"):
        benches.well_ties(gds, kit_table, kit)


def test_missing_gds_is_named(kit_table, kit, tmp_path):
    with pytest.raises(BenchError, match=r"absent\.gds: layout not found"):
        benches.well_ties(tmp_path / "absent.gds", kit_table, kit)


def test_garbled_gds_is_named(kit_table, kit, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(BenchError, match=r"garbled\.gds: does not read as a layout"):
        benches.well_ties(garbled, kit_table, kit)


def test_truncated_gds_is_named(kit_table, kit, tmp_path):
    whole = draw(tmp_path / "whole.gds", kit_table).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(BenchError, match=r"truncated\.gds: does not read as a layout"):
        benches.well_ties(truncated, kit_table, kit)


def test_unknown_cell_is_named(kit_table, kit, tmp_path):
    with pytest.raises(BenchError, match="no cell nokit_tap"):
        benches.well_ties(draw(tmp_path / "tie.gds", kit_table), kit_table, kit, cell="nokit_tap")


# GENERATED TAP

@pytest.fixture(scope="module")
def generated_tap(kit_rules_path, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    arguments = ["generate", "--lib", "mv272", "--rules", str(kit_rules_path), "--build", str(build), "--cells", "TAP"]
    assert cli.main(arguments) == 0
    return build / "mv272" / "gds" / "mv272__TAP.gds"


@pytest.mark.parametrize("kind", [
    "nwell",
    pytest.param("substrate", marks=pytest.mark.xfail(
        strict=True, reason="psd.5b: the psdm band below the n-well holds a substrate tie of one licon only")),
])
def test_generated_tap_has_two_licons_on_each_tie(kit_table, generated_tap, kind):
    layout, top = benches.read_layout(generated_tap)

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit_table.layer(name)))).merged()

    taps = region("tap") & region("nwell") if kind == "nwell" else region("tap") - region("nwell")
    assert taps.count() == 1
    assert region("licon1").inside(taps).count() == 2


# NETLIST

def test_netlist_of_the_same_cell_is_taken(kit_table, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt tie_case VGND\n+ VPWR\nC0 VGND VPWR 1f\n.ends\n")
    benches.same_cell(draw(tmp_path / "tie.gds", kit_table), netlist, kit_table)


def test_netlist_with_other_ports_is_named(kit_table, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tie_case VGND VPWR VPB\n.ends\n")
    with pytest.raises(BenchError, match="subckt tie_case has ports VGND VPB VPWR, and .* labels VGND VPWR"):
        benches.same_cell(draw(tmp_path / "tie.gds", kit_table), netlist, kit_table)


def test_netlist_without_the_cell_is_named(kit_table, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other_cell VGND VPWR\n.ends\n")
    with pytest.raises(BenchError, match="has no subcircuit tie_case"):
        benches.same_cell(draw(tmp_path / "tie.gds", kit_table), netlist, kit_table)


def test_missing_netlist_is_named(kit_table, tmp_path):
    with pytest.raises(BenchError, match=r"absent\.spice: cell netlist not found"):
        benches.same_cell(draw(tmp_path / "tie.gds", kit_table), tmp_path / "absent.spice", kit_table)


# COMMAND LINE

def test_command_prints_both_ties(kit_rules_path, kit_table, tmp_path, capsys):
    gds = draw(tmp_path / "tie.gds", kit_table)
    assert cli.main(["tap-tie", "--gds", str(gds), "--rules", str(kit_rules_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["nwell_ohm = 101.7", "substrate_ohm = 391.0"]


def test_command_fails_on_a_missing_gds(kit_rules_path, tmp_path, capsys):
    status = cli.main(["tap-tie", "--gds", str(tmp_path / "absent.gds"), "--rules", str(kit_rules_path)])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert "absent.gds: layout not found" in captured.err


def test_command_fails_on_a_wrong_kit(kit_rules_path, kit_table, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    gds = draw(tmp_path / "tie.gds", kit_table)
    status = cli.main(["tap-tie", "--gds", str(gds), "--rules", str(kit_rules_path)])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert "Magic tech file not found" in captured.err and "nokit" in captured.err
