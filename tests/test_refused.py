import importlib.util
import shutil
import tomllib
from pathlib import Path

import pytest

from mixvth import cli, library

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REFUSED = tomllib.loads((CASES / "refused" / "cases.toml").read_text())


def run(arguments, capsys):
    status = cli.main(arguments)
    return status, capsys.readouterr().err


@pytest.mark.parametrize("name", list(REFUSED))
def test_build_refuses_and_leaves_nothing(name, stale_build, tmp_path, monkeypatch, capsys, kit_rules_path):
    case = REFUSED[name]
    build = stale_build
    if "tech" in case or "deck" in case:
        shutil.rmtree(build / "mv272")

    if "replaces" in case:
        project = tmp_path / "project"
        for folder in ("templates", "cells"):
            shutil.copytree(ROOT / folder, project / folder)
        replaced = project / case["replaces"]
        shutil.copy(CASES / "refused" / f"{name}{replaced.suffix}", replaced)
        monkeypatch.setattr(library, "ROOT", project)
        status, message = run(["generate", "--lib", "mv272", "--rules", str(kit_rules_path), "--build", str(build)], capsys)
        named = replaced
    elif "table" in case:
        named = CASES / case["table"]
        status, message = run(["generate", "--lib", "mv272", "--rules", str(named), "--build", str(build)], capsys)
    else:
        tech = CASES / case.get("tech", "rules/synthetic.tech")
        deck = CASES / case.get("deck", "rules/synthetic.drc")
        out = build / "rules.json"
        status, message = run(["rules", "--tech", str(tech), "--deck", str(deck), "--out", str(out)], capsys)
        assert not out.exists()
        named = tech if "tech" in case else deck

    assert status == 1
    assert str(named) in message, message
    assert case["says"] in message, message
    assert not [path for path in build.rglob("*") if path.is_file()]


# COMMANDS ON A BUILD

COMMANDS = tomllib.loads((CASES / "refused" / "commands.toml").read_text())


def test_kit_compare_refuses_a_kit_output_without_diffusion(kit_rules_path, tmp_path, capsys):
    case = COMMANDS["kit_output_without_diffusion"]
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    ours = (CASES / "kit_compare" / "case_kit.spice").read_text().replace("case_kit", "mv272__INV_1")
    (extracted / "mv272__INV_1.spice").write_text(ours)
    kit = extracted / "sky130_fd_sc_hd__inv_1.spice"
    shutil.copy(CASES / "refused" / case["kit"], kit)
    pending = tmp_path / "pending"
    pending.write_text("kit:mv272:INV_1_Y_nfet_diffusion  listed, so that only the missing area can fail it\n")

    arguments = ["kit-compare", "--rules", str(kit_rules_path), "--extracted", str(extracted)]
    status, message = run([*arguments, "--out", str(tmp_path / "out"), "--pending", str(pending)], capsys)
    assert status == 1
    assert f"kit:mv272:INV_1_Y_nfet_diffusion could not be measured: {kit}: {case['says']}" in message, message

    status, _ = run([*arguments, "--out", str(tmp_path / "alone")], capsys)
    report = (tmp_path / "alone" / "report.txt").read_text()
    assert status == 1
    assert f"- INV_1 Y nfet diffusion (um2): {kit}: {case['says']}" in report, report


@pytest.fixture
def inverter_build(kit_rules_path, tmp_path):
    """A build folder with the layout of INV_1 alone, the first cell of the table."""
    build = tmp_path / "build"
    arguments = ["generate", "--lib", "mv272", "--rules", str(kit_rules_path), "--build", str(build)]
    assert cli.main([*arguments, "--cells", "INV_1"]) == 0
    return build


def test_summary_reads_a_whole_layout_and_names_the_next_one_missing(kit_rules_path, inverter_build, capsys):
    status, message = run(["summary", "mv272", "--rules", str(kit_rules_path), "--build", str(inverter_build)], capsys)
    assert status == 1
    assert f"{inverter_build / 'mv272' / 'gds' / 'mv272__AND2_MT.gds'}: layout not found" in message, message


def test_summary_refuses_a_truncated_layout(kit_rules_path, inverter_build, capsys):
    case = COMMANDS["summary_truncated_gds"]
    layout = inverter_build / "mv272" / "gds" / "mv272__INV_1.gds"
    whole = layout.read_bytes()
    assert len(whole) > case["keep_bytes"]
    layout.write_bytes(whole[: case["keep_bytes"]])

    status, message = run(["summary", "mv272", "--rules", str(kit_rules_path), "--build", str(inverter_build)], capsys)
    assert status == 1
    assert f"{layout.parent}/{case['says']}" in message, message


def test_pin_access_summary_refuses_an_out_file_in_a_missing_folder(tmp_path, capsys):
    case = COMMANDS["pin_access_out_missing_folder"]
    spec = importlib.util.spec_from_file_location("pin_access_summary", ROOT / "block" / "pin_access" / "summary.py")
    summary = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(summary)
    out = tmp_path / case["out"]

    inputs = CASES / "pin_access"
    status = summary.main(["--lef", str(inputs / "lef"), "--dump", str(inputs / "on_grid.txt"), "--out", str(out)])
    message = capsys.readouterr().err
    assert status == 2
    assert f"{out}: folder {out.parent} {case['says']}" in message, message
    assert not out.parent.exists()
