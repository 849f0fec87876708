import shutil
from pathlib import Path

import pytest

from mixvth import cli, generate, library
from mixvth.errors import BuildError

ROOT = Path(__file__).resolve().parent.parent


def project_copy(tmp_path):
    """Templates, cell table, sticks and schematics in a folder of their own."""
    for folder in ("templates", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


# LOADING

def test_mv272_takes_its_template_and_cells(kit_table, tmp_path):
    mv272 = library.load("mv272", kit_table, build=tmp_path)
    assert mv272.frame.path.name == "row272.toml"
    assert mv272.site == "unithd"
    assert list(mv272.cells) == ["INV_1", "AND2_MT", "MUX2_TG", "EBUFN_2", "TAP", "FILL"]
    assert mv272.cell_name("INV_1") == "mv272__INV_1"
    assert mv272.folder("gds") == tmp_path / "mv272" / "gds"


def test_mv12t_takes_the_twelve_track_template(kit_table, tmp_path):
    mv12t = library.load("mv12t", kit_table, build=tmp_path)
    assert mv12t.frame.path.name == "track12.toml"
    assert mv12t.site == "mv12t_site"
    assert mv12t.frame.height == 4080
    assert list(mv12t.cells) == ["INV_1", "AND2_MT", "MUX2_TG", "EBUFN_2", "TAP", "FILL"]


def test_library_without_cells_is_named(kit_table):
    with pytest.raises(BuildError, match=r"cells\.toml: no cell lists library mv272b"):
        library.load("mv272b", kit_table)


def test_unknown_library_is_named(kit_table):
    with pytest.raises(BuildError, match="no template in .*templates lists library nokit"):
        library.load("nokit", kit_table)


def test_library_in_two_templates_is_named(kit_table, tmp_path):
    root = project_copy(tmp_path)
    track12 = root / "templates" / "track12.toml"
    track12.write_text(track12.read_text().replace('libraries = ["mv12t"]', 'libraries = ["mv12t", "mv272"]'))
    with pytest.raises(BuildError, match="library mv272 is listed by more than one template"):
        library.load("mv272", kit_table, root=root)


@pytest.mark.parametrize("name", ["../mv272", "mv272/gds", ""])
def test_name_that_leaves_the_build_folder_is_refused(name, tmp_path):
    with pytest.raises(BuildError, match="is not a plain name"):
        library.build_folders(name, tmp_path)


def test_garbled_stick_names_the_file_and_writes_no_gds(kit_table, kit_values, tmp_path):
    # The third cell's stick is garbled, so the first two are drawn before the build fails.
    root = project_copy(tmp_path / "project")
    stick = root / "cells" / "sticks" / "MUX2_TG.toml"
    good = (ROOT / "tests" / "cases" / "generate" / "inverter.toml").read_text()
    stick.write_text(good.replace('"1" = "mid@0.5/v"', '"1" = "middle@0.5/v"'))
    mv272 = library.load("mv272", kit_table, root=root, build=tmp_path / "build")
    out = mv272.folder("gds")
    with pytest.raises(BuildError, match=r"MUX2_TG\.toml: contact 1: unknown level 'middle'"):
        generate.generate_library(mv272, kit_values, out)
    assert not out.exists()


def test_cell_outside_the_library_is_named(kit_table, kit_values, tmp_path):
    mv272 = library.load("mv272", kit_table, build=tmp_path)
    with pytest.raises(BuildError, match="library mv272 has no cell NAND9"):
        generate.generate_library(mv272, kit_values, tmp_path / "gds", cells=["NAND9"])


# COMMAND LINE

def test_failed_generate_leaves_no_earlier_views(stale_build, tmp_path, capsys):
    status = cli.main(["generate", "--lib", "mv272", "--rules", str(tmp_path / "absent.json"), "--build", str(stale_build)])
    assert status == 1
    assert "absent.json" in capsys.readouterr().err
    assert not any((stale_build / "mv272").rglob("*.*"))


def test_failed_lef_leaves_no_earlier_lef(stale_build, kit_rules_path):
    shutil.rmtree(stale_build / "mv272" / "gds")
    status = cli.main(["views", "lef", "--lib", "mv272", "--rules", str(kit_rules_path), "--build", str(stale_build)])
    assert status == 1
    assert not (stale_build / "mv272" / "lef").exists()


def test_unknown_library_exits_non_zero(tmp_path, kit_rules_path, capsys):
    status = cli.main(["generate", "--lib", "nokit", "--rules", str(kit_rules_path), "--build", str(tmp_path)])
    assert status == 1
    assert "lists library nokit" in capsys.readouterr().err


def test_library_without_cells_exits_non_zero(tmp_path, kit_rules_path, capsys):
    status = cli.main(["generate", "--lib", "mv272b", "--rules", str(kit_rules_path), "--build", str(tmp_path)])
    assert status == 1
    assert "no cell lists library mv272b" in capsys.readouterr().err


def test_generate_and_views_fill_the_library_folders(tmp_path, kit_rules_path):
    arguments = ["--lib", "mv272", "--rules", str(kit_rules_path), "--build", str(tmp_path)]
    assert cli.main(["generate", "--cells", "INV_1", "TAP", *arguments]) == 0
    assert cli.main(["views", "lef", "--cells", "INV_1", "TAP", *arguments]) == 0
    assert sorted(path.name for path in (tmp_path / "mv272").rglob("*.*")) == [
        "mv272__INV_1.gds", "mv272__INV_1.lef", "mv272__TAP.gds", "mv272__TAP.lef",
    ]
