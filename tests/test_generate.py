from pathlib import Path

import klayout.db as db
import pytest

from mixvth import cells as cell_table
from mixvth import generate, recover, rules, template
from mixvth.errors import BuildError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "generate"


@pytest.fixture(scope="module")
def table(kit_table):
    return kit_table


@pytest.fixture(scope="module")
def numbers(table):
    return generate.Numbers(table, template.load(ROOT / "templates" / "row272.toml", table))


@pytest.fixture(scope="module")
def library(table, numbers):
    entries = cell_table.load(ROOT / "cells" / "cells.toml")
    return {
        cell: generate.generate_cell("mv272", cell, entry, table, numbers)
        for cell, entry in entries.items()
        if "mv272" in entry["libraries"]
    }


def boundary(writer, table):
    return db.Region(writer.cell.begin_shapes_rec(writer.layout.layer(*table.layer("prbndry")))).bbox()


def draw_case(name, numbers, nets):
    stick = generate.stick_file.load(CASES / f"{name}.toml")
    drawing = generate.draw_stick(name, stick, numbers, nets)
    position, width = generate.solve(drawing, stick.path)
    return drawing, position, width


# CELLS

def test_every_cell_matches_its_schematic(library, table):
    for cell, writer in library.items():
        recover.check_against_schematic(writer.layout, writer.cell.name, ROOT / "cells" / "src" / f"{cell}.cdl", table)


def test_widths_are_whole_sites_and_inverter_is_three(library, table, numbers):
    for writer in library.values():
        box = boundary(writer, table)
        assert box.width() % numbers.site == 0
        assert box.height() == numbers.height
    assert boundary(library["INV_1"], table).width() == 3 * numbers.site


def test_pin_labels_sit_on_grid_crossings(library, table, numbers):
    for writer in library.values():
        labels = writer.cell.shapes(writer.layout.layer(*table.layer("li1.label")))
        for shape in labels.each():
            x, y = shape.text.x, shape.text.y
            assert (x - numbers.grid_x0) % numbers.grid_dx == 0, (writer.cell.name, shape.text_string)
            assert (y - numbers.grid_y0) % numbers.grid_dy == 0, (writer.cell.name, shape.text_string)


# EDGE MARGINS

def test_edge_margin_at_the_limit_passes_and_just_past_fails(numbers):
    drawing = generate.Drawing("margin", numbers)
    margin = numbers.diff_space // 2
    drawing.anchored("diff", "A", 0, -100, 100, 0, 500, kind="ndiff")
    width = 4 * numbers.site

    generate.check_edge_margins(drawing, {"s0": margin + 100}, width)
    with pytest.raises(BuildError, match="side edge"):
        generate.check_edge_margins(drawing, {"s0": margin + 100 - 5}, width)
    generate.check_edge_margins(drawing, {"s0": width - margin - 100}, width)
    with pytest.raises(BuildError, match="side edge"):
        generate.check_edge_margins(drawing, {"s0": width - margin - 100 + 5}, width)


def test_solved_cells_keep_the_margins(numbers):
    drawing, position, width = draw_case("step_narrow_left", numbers, ["A", "B", "Y"])
    generate.check_edge_margins(drawing, position, width)


# STEPS

@pytest.mark.parametrize("name", ["step_narrow_left", "step_narrow_right"])
def test_step_keeps_poly7_from_the_wider_gate(name, numbers):
    drawing, position, width = draw_case(name, numbers, ["A", "B", "Y"])
    assert len(drawing.steps) == 1
    column, narrow, wide = drawing.steps[0]
    stick = generate.stick_file.load(CASES / f"{name}.toml")
    assert stick.device("n", wide).width > stick.device("n", narrow).width
    far = abs(position[generate.variable(wide)] - position[generate.variable(column)])
    near = abs(position[generate.variable(narrow)] - position[generate.variable(column)])
    assert far >= numbers.poly_width // 2 + numbers.overhang
    assert near >= numbers.poly_width // 2 + numbers.poly_diff


def test_step_across_diffusion_without_contact_fails(numbers):
    stick = generate.stick_file.load(CASES / "step_uncontacted.toml")
    with pytest.raises(BuildError, match="unequal W across a diffusion with no contact"):
        generate.draw_stick("step", stick, numbers, ["A", "B", "Y"])


# BAD INPUT

def test_garbled_stick_names_file_and_leaves_no_gds(tmp_path, monkeypatch, kit_rules_path):
    sticks = tmp_path / "cells" / "sticks"
    sticks.mkdir(parents=True)
    for path in (ROOT / "cells" / "sticks").glob("*.toml"):
        (sticks / path.name).write_text(path.read_text())
    (sticks / "MUX2_TG.toml").write_text((sticks / "MUX2_TG.toml").read_text().replace('"11" = "mid"', '"11" = "middle"'))
    for folder in ("cells/src", "templates"):
        (tmp_path / folder).mkdir(parents=True, exist_ok=True)
        for path in (ROOT / folder).iterdir():
            (tmp_path / folder / path.name).write_text(path.read_text())
    (tmp_path / "cells" / "cells.toml").write_text((ROOT / "cells" / "cells.toml").read_text())
    monkeypatch.setattr(generate, "ROOT", tmp_path)

    out = tmp_path / "gds"
    with pytest.raises(BuildError, match=r"MUX2_TG\.toml: contact 11: unknown level 'middle'"):
        generate.generate_library("mv272", kit_rules_path, out)
    assert not out.exists() or not list(out.iterdir())


def test_unknown_cell_names_the_table(tmp_path, kit_rules_path):
    with pytest.raises(BuildError, match="cells/cells.toml: no cell NAND9"):
        generate.generate_library("mv272", kit_rules_path, tmp_path, cells=["NAND9"])


def test_missing_rule_table_names_the_file(tmp_path):
    with pytest.raises(BuildError, match="rules.json"):
        generate.generate_library("mv272", tmp_path / "rules.json", tmp_path / "gds")
