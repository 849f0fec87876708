import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mixvth import arcs, cells, characterise, liberty, liberty_writer, views
from mixvth.errors import BuildError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
INVERTER = CASES / "inverter.lib"
MUX = CASES / "mux.lib"
THREE_STATE = CASES / "three_state.lib"
POINT = (1, 2)

# Output pins of inv_1, and2_1 and ebufn_2 copied from the kit's
# $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT = ROOT / "tests" / "fixtures" / "kit_transitions.lib"


@pytest.fixture(scope="module")
def table():
    return cells.load(CASES / "cells.toml")


# HELPERS

def entry_text(path, marker, kind, point=POINT):
    """The entry at point of the first kind table after marker, read straight from the case text."""
    text = path.read_text()
    found = re.compile(rf'{kind} \("\w+"\) \{{.*?values \((.*?)\);', re.S).search(text, text.index(marker))
    rows = re.findall(r'"([^"]*)"', found.group(1))
    return rows[point[0]].split(",")[point[1]].strip()


def line_of(path, text):
    """Number of the one line of the file that holds text."""
    numbers = [number for number, line in enumerate(Path(path).read_text().splitlines(), 1) if text in line]
    assert len(numbers) == 1, f"{text!r} must be on one line of {path}"
    return numbers[0]


def with_edits(path, edits, folder):
    """Copy of a case with several edits, each of which must apply exactly once."""
    text = path.read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} must occur once in {path.name}"
        text = text.replace(old, new)
    copy = folder / path.name
    copy.write_text(text)
    return copy


def without_timing(path, marker, folder):
    """Copy of a case without the timing group that holds marker."""
    text = path.read_text()
    start = text.rindex("timing () {", 0, text.index(marker))
    depth = 0
    for end in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if text[end] == "}" and depth == 0:
            break
    copy = folder / path.name
    copy.write_text(text[:text.rindex("\n", 0, start) + 1] + text[end + 2:])
    return copy


def timing_line(path, marker):
    """Number of the line that opens the timing group holding the last marker."""
    text = Path(path).read_text()
    return text.count("\n", 0, text.rindex("timing () {", 0, text.rindex(marker))) + 1


def verilog_of(path, cell, entry, point=POINT):
    name = f"mv272__{cell}"
    return views.verilog_text(name, entry, liberty.cell(liberty.read(path), name), point)


def specify_lines(text):
    return re.search(r"    specify\n(.*?)    endspecify\n", text, re.S).group(1).splitlines()


def fails_at(path, line, why, action):
    with pytest.raises(BuildError) as error:
        action()
    message = str(error.value)
    assert message.startswith(f"{path}:{line}: "), message
    assert why in message


# TREE

def test_library_group_holds_attributes_in_order_and_its_cells():
    library = liberty.read(INVERTER)
    assert (library.kind, library.name, library.line) == ("library", "mv272_case_inverter", 2)
    assert [attribute.name for attribute in library.attributes] == ["delay_model", "time_unit", "capacitive_load_unit"]
    assert library.value("time_unit") == "1ns"
    assert library.complex("capacitive_load_unit").arguments == ("1.0", "pf")
    assert [group.kind for group in library.groups] == ["lu_table_template", "cell", "cell"]
    assert [cell.name for cell in library.subgroups("cell")] == ["mv272__INV_1", "mv272__TAP"]


def test_pins_and_timing_groups_of_a_cell():
    library = liberty.read(INVERTER)
    inverter = liberty.cell(library, "mv272__INV_1")
    pins = liberty.pins(inverter)
    assert list(pins) == ["A", "Y"]
    assert pins["Y"].value("function") == "!A"
    assert pins["A"].value("capacitance") == "0.0024"
    timing, = liberty.timing(inverter, "Y")
    assert timing.arguments == ()
    assert timing.line == line_of(INVERTER, "timing () {")
    assert [group.kind for group in timing.groups] == ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    assert liberty.timing(inverter, "A") == []


def test_a_cell_without_timing_reads():
    tap = liberty.cell(liberty.read(INVERTER), "mv272__TAP")
    assert liberty.pins(tap) == {}
    assert [pin.name for pin in tap.subgroups("pg_pin")] == ["VGND", "VPWR"]


# TABLES

@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_every_entry_of_the_inverter_tables_equals_the_case_text(kind):
    timing, = liberty.timing(liberty.cell(liberty.read(INVERTER), "mv272__INV_1"), "Y")
    for slew in range(3):
        for load in range(4):
            expected = float(entry_text(INVERTER, 'cell ("mv272__INV_1")', kind, (slew, load)))
            assert liberty.value(timing, kind, slew, load) == expected


def test_table_keeps_indices_template_and_row_lines():
    timing, = liberty.timing(liberty.cell(liberty.read(INVERTER), "mv272__INV_1"), "Y")
    table = liberty.table(timing, "cell_fall")
    assert table.indices == ((0.01, 0.05, 0.2), (0.0005, 0.002, 0.008, 0.03))
    assert table.template == "delay_template"
    assert table.variables == ("input_net_transition", "total_output_net_capacitance")
    assert table.row_lines[1] == line_of(INVERTER, "0.03185")


def test_table_without_indices_takes_them_from_its_template():
    arcs = liberty.timing(liberty.cell(liberty.read(MUX), "mv272__MUX2_TG"), "X")
    from_a1, = [timing for timing in arcs if timing.value("related_pin") == "A1"]
    table = liberty.table(from_a1, "cell_rise")
    assert table.indices == ((0.01, 0.05, 0.2), (0.0005, 0.002, 0.008, 0.03))
    assert liberty.value(from_a1, "cell_rise", *POINT) == float(entry_text(MUX, 'related_pin : "A1"', "cell_rise"))


# LOOKUP FAILURES

def test_missing_cell_names_the_library_line():
    library = liberty.read(INVERTER)
    fails_at(INVERTER, 2, "has no cell mv272__NAND2", lambda: liberty.cell(library, "mv272__NAND2"))


def test_missing_pin_names_the_cell_line():
    inverter = liberty.cell(liberty.read(INVERTER), "mv272__INV_1")
    line = line_of(INVERTER, 'cell ("mv272__INV_1")')
    fails_at(INVERTER, line, "has no pin Q", lambda: liberty.timing(inverter, "Q"))


def test_missing_table_names_the_timing_line():
    timing, = liberty.timing(liberty.cell(liberty.read(INVERTER), "mv272__INV_1"), "Y")
    line = line_of(INVERTER, "timing () {")
    fails_at(INVERTER, line, "has no fall_power table", lambda: liberty.table(timing, "fall_power"))


@pytest.mark.parametrize("point", [(3, 0), (0, 4), (-1, 0), (0, -1), (1.0, 2)])
def test_point_outside_the_table_names_the_table_line(point):
    timing, = liberty.timing(liberty.cell(liberty.read(INVERTER), "mv272__INV_1"), "Y")
    line = line_of(INVERTER, 'cell_rise ("delay_template")')
    fails_at(INVERTER, line, "has no entry at point", lambda: liberty.value(timing, "cell_rise", *point))


def test_table_over_load_then_slew_fails(edited):
    copy = edited(INVERTER, 'variable_1 : "input_net_transition";\n        variable_2 : "total_output_net_capacitance";',
                  'variable_1 : "total_output_net_capacitance";\n        variable_2 : "input_net_transition";')
    timing, = liberty.timing(liberty.cell(liberty.read(copy), "mv272__INV_1"), "Y")
    line = line_of(copy, 'cell_rise ("delay_template")')
    fails_at(copy, line, "not slew then load", lambda: liberty.value(timing, "cell_rise", *POINT))


def test_missing_file_is_named():
    path = CASES / "absent.lib"
    with pytest.raises(BuildError, match=rf"^{re.escape(str(path))}: Liberty not found$"):
        liberty.read(path)


# GARBLED TEXT

GARBLED = {
    "attribute without colon": ('timing_sense : "negative_unate";', 'timing_sense "negative_unate";',
                                "timing_sense", "neither an attribute nor a group"),
    "bare word": ('area : 3.7536;', 'area : 3.7536;\n        spare', "spare", "neither an attribute nor a group"),
    "attribute without semicolon": ("area : 3.7536;", "area : 3.7536", "area : 3.7536", "is not of the form"),
    "complex attribute without semicolon": ('time_unit : "1ns";\n    capacitive_load_unit (1.0, "pf");',
                                            'time_unit : "1ns";\n    capacitive_load_unit (1.0, "pf")',
                                            "capacitive_load_unit", "followed by neither"),
    "short row": ('"0.0298, 0.0351, 0.0427, 0.1189"', '"0.0298, 0.0351, 0.0427"',
                  "0.0298, 0.0351, 0.0427", "values row has 3 entries where the last index has 4"),
    "long row": ('"0.0417, 0.0446, 0.0528, 0.1043"', '"0.0417, 0.0446, 0.0528, 0.1043, 0.2"',
                 "0.1043, 0.2", "values row has 5 entries"),
    "missing row": (', \\\n                            "0.0513, 0.0569, 0.0672, 0.1421"', "",
                    'values ("0.0211', "values has 2 rows where the indices give 3"),
    "value that is no number": ("0.03185", "0.03l85", "0.03l85", "'0.03l85' is not a number"),
    "empty value": ("0.0236, 0.0259,", "0.0236, ,", "0.0236, ,", "'' is not a number"),
    "index that is no number": ('index_2 ("1, 2, 3, 4");', 'index_2 ("1, 2, three, 4");', "three",
                                "'three' is not a number"),
    "unclosed string": ('function : "!A";', 'function : "!A;', 'function : "!A;', "string is not closed"),
    "unclosed last comment": ("so it has no timing. */", "so it has no timing.", "so it has no timing",
                              "comment is not closed"),
    "unclosed comment before another": ("an inverter with timing and a tap without. */",
                                        "an inverter with timing and a tap without.", "an inverter with timing",
                                        "comment is not closed before the next /*"),
    "stray character": ("capacitance : 0.0024;", "capacitance : 0.0024; \\ spare", "\\ spare", "stray character"),
}


@pytest.mark.parametrize("case", GARBLED, ids=list(GARBLED))
def test_garbled_text_names_its_line(case, edited):
    old, new, marker, why = GARBLED[case]
    copy = edited(INVERTER, old, new)
    fails_at(copy, line_of(copy, marker), why, lambda: liberty.read(copy))


def test_extra_closing_brace_names_its_line(tmp_path):
    copy = tmp_path / INVERTER.name
    copy.write_text(INVERTER.read_text() + "}\n")
    fails_at(copy, len(copy.read_text().splitlines()), "unbalanced }", lambda: liberty.read(copy))


def test_missing_closing_brace_names_the_open_group(tmp_path):
    copy = tmp_path / INVERTER.name
    text = INVERTER.read_text()
    copy.write_text(text[:text.rindex("}")])
    fails_at(copy, 2, 'group library (mv272_case_inverter) is not closed', lambda: liberty.read(copy))


def test_text_without_library_fails():
    fails_at("empty.lib", 1, "holds no library group", lambda: liberty.parse("/* nothing */\n", "empty.lib"))
    fails_at("cell.lib", 1, "does not begin with a library group", lambda: liberty.parse('cell ("X") { }\n', "cell.lib"))


# SPECIFY

def test_inverter_path_delays_are_the_table_entries_at_the_point(table):
    text = verilog_of(INVERTER, "INV_1", table["INV_1"])
    rise = entry_text(INVERTER, 'cell ("mv272__INV_1")', "cell_rise")
    fall = entry_text(INVERTER, 'cell ("mv272__INV_1")', "cell_fall")
    assert specify_lines(text) == [f"        (A => Y) = ({rise}, {fall});"]
    assert text.splitlines()[:2] == [
        "// Generated by mixvth views verilog from cells/cells.toml and inverter.lib at table point (1, 2); do not edit.",
        "`timescale 1ns / 10fs",
    ]


def test_conditional_arcs_become_state_dependent_paths(table):
    text = verilog_of(MUX, "MUX2_TG", table["MUX2_TG"])
    expected = []
    for marker, path in (('related_pin : "A0"', "(A0 => X)"), ('related_pin : "A1"', "(A1 => X)"),
                         ('when : "A0&!A1"', "if (A0 & ~A1) (S => X)"), ('when : "!A0&A1"', "if (~A0 & A1) (S => X)")):
        rise, fall = entry_text(MUX, marker, "cell_rise"), entry_text(MUX, marker, "cell_fall")
        expected.append(f"        {path} = ({rise}, {fall});")
    assert specify_lines(text) == expected


def test_three_state_output_gets_the_six_delay_path(table):
    text = verilog_of(THREE_STATE, "EBUFN_2", table["EBUFN_2"])
    data = 'timing_type : "combinational"'
    enable, disable = 'timing_type : "three_state_enable"', 'timing_type : "three_state_disable"'
    tz1, tz0 = entry_text(THREE_STATE, enable, "cell_rise"), entry_text(THREE_STATE, enable, "cell_fall")
    t0z, t1z = entry_text(THREE_STATE, disable, "cell_rise"), entry_text(THREE_STATE, disable, "cell_fall")
    assert len({tz1, tz0, t0z, t1z}) == 4
    assert specify_lines(text) == [
        f"        (A => Z) = ({entry_text(THREE_STATE, data, 'cell_rise')}, {entry_text(THREE_STATE, data, 'cell_fall')});",
        f"        (TE_B => Z) = ({tz1}, {tz0}, {t0z}, {tz1}, {t1z}, {tz0});",
    ]


def test_cell_without_timing_gets_no_specify_block(table):
    text = verilog_of(INVERTER, "TAP", table["TAP"])
    assert "specify" not in text
    assert text.splitlines()[1] == "`timescale 1ns / 1ps"


def test_without_liberty_the_module_is_unchanged(table):
    text = views.verilog_text("mv272__INV_1", table["INV_1"])
    assert "specify" not in text and "timescale" not in text
    assert text.startswith("// Generated by mixvth views verilog from cells/cells.toml; do not edit.\n\nmodule")


@pytest.mark.parametrize("rise, fall, precision", [
    ("0.0427", "0.03185", "10fs"),
    ("0.04275", "0.0318", "10fs"),
    ("0.043", "0.032", "1ps"),
    ("0.0427", "0.032", "100fs"),
    ("0.043", "0.0319", "100fs"),
    ("0.0427125", "0.032", "1fs"),
    ("0.043", "0.0318525", "1fs"),
])
def test_timescale_resolves_the_finest_delay_in_either_place(rise, fall, precision, table, tmp_path):
    copy = with_edits(INVERTER, [("0.0427", rise), ("0.03185", fall)], tmp_path)
    text = verilog_of(copy, "INV_1", table["INV_1"])
    assert text.splitlines()[1] == f"`timescale 1ns / {precision}"
    written = re.search(r"\(A => Y\) = \((.*), (.*)\);", text).groups()
    assert [float(value) for value in written] == [round(float(rise), 6), round(float(fall), 6)]


@pytest.mark.parametrize("when, condition", [
    ("A0&!A1", "A0 & ~A1"),
    ("A0 !A1", "A0 & ~A1"),
    ("A0*A1'", "A0 & ~A1"),
    ("A0^A1&A0", "(A0 ^ A1) & A0"),
    ("A0|A1^A0", "A0 | (A1 ^ A0)"),
    ("!(A0+A1)", "~(A0 | A1)"),
    ("(A0&1)|0", "(A0 & 1'b1) | 1'b0"),
])
def test_liberty_conditions_become_verilog_conditions(when, condition, table, edited):
    copy = edited(MUX, 'when : "A0&!A1"', f'when : "{when}"')
    assert f"        if ({condition}) (S => X) = (" in specify_lines(verilog_of(copy, "MUX2_TG", table["MUX2_TG"]))[2]


# SPECIFY FAILURES

def test_missing_combinational_arc_names_the_pin_line(table, tmp_path):
    copy = without_timing(MUX, 'related_pin : "A1"', tmp_path)
    fails_at(copy, line_of(copy, 'pin ("X")'), "pin X has no timing arc from A1",
             lambda: verilog_of(copy, "MUX2_TG", table["MUX2_TG"]))


def test_missing_disable_arc_names_the_pin_line(table, tmp_path):
    copy = without_timing(THREE_STATE, 'timing_type : "three_state_disable"', tmp_path)
    fails_at(copy, line_of(copy, 'pin ("Z")'), "pin Z has no three_state_disable arc from TE_B",
             lambda: verilog_of(copy, "EBUFN_2", table["EBUFN_2"]))


def test_missing_enable_arc_names_the_pin_line(table, tmp_path):
    copy = without_timing(THREE_STATE, 'timing_type : "three_state_enable"', tmp_path)
    fails_at(copy, line_of(copy, 'pin ("Z")'), "pin Z has no three_state_enable arc from TE_B",
             lambda: verilog_of(copy, "EBUFN_2", table["EBUFN_2"]))


def test_missing_delay_table_names_the_timing_line(table, edited):
    copy = edited(INVERTER, 'cell_fall ("delay_template")', 'fall_power ("delay_template")')
    fails_at(copy, line_of(copy, "timing () {"), "timing group has no cell_fall table",
             lambda: verilog_of(copy, "INV_1", table["INV_1"]))


def test_missing_output_pin_names_the_cell_line(table, edited):
    copy = edited(INVERTER, 'pin ("Y")', 'pin ("Q")')
    fails_at(copy, line_of(copy, 'cell ("mv272__INV_1")'), "has no pin Y",
             lambda: verilog_of(copy, "INV_1", table["INV_1"]))


BAD_ARCS = {
    "arc from a pin outside the function": (INVERTER, "INV_1", 'related_pin : "A";', 'related_pin : "B";',
                                            'related_pin : "B"', "arc from B, which the function of Y does not name"),
    "arc without related pin": (INVERTER, "INV_1", 'related_pin : "A";', "", 'timing_sense : "negative_unate"',
                                "timing group has no related_pin"),
    "timing type without specify form": (INVERTER, "INV_1", 'timing_type : "combinational";',
                                         'timing_type : "setup_rising";', "setup_rising",
                                         "timing type setup_rising has no specify form"),
    "condition naming no input": (MUX, "MUX2_TG", 'when : "A0&!A1"', 'when : "A0&!B"', "A0&!B",
                                  "names B, which is no input"),
    "garbled condition": (MUX, "MUX2_TG", 'when : "A0&!A1"', 'when : "A0&|A1"', "A0&|A1", "is garbled"),
    "second arc of one condition": (MUX, "MUX2_TG", 'when : "!A0&A1"', 'when : "A0&!A1"', 'when : "A0&!A1"',
                                    "second combinational arc from S to X when A0&!A1"),
    "enable condition that the disable arc lacks": (THREE_STATE, "EBUFN_2", 'timing_type : "three_state_enable";',
                                                    'timing_type : "three_state_enable";\n                when : "A";',
                                                    "three_state_enable",
                                                    "three_state_enable arc from TE_B has no three_state_disable arc"),
}


@pytest.mark.parametrize("case", BAD_ARCS, ids=list(BAD_ARCS))
def test_bad_arc_names_its_timing_line(case, table, edited):
    path, cell, old, new, marker, why = BAD_ARCS[case]
    copy = edited(path, old, new)
    fails_at(copy, timing_line(copy, marker), why, lambda: verilog_of(copy, cell, table[cell]))


def test_negative_delay_at_the_point_names_its_row(table, edited):
    copy = edited(INVERTER, "0.03185", "-0.03185")
    fails_at(copy, line_of(copy, "-0.03185"), "can't be negative", lambda: verilog_of(copy, "INV_1", table["INV_1"]))


def test_point_outside_the_tables_fails(table):
    line = line_of(INVERTER, 'cell_rise ("delay_template")')
    fails_at(INVERTER, line, "has no entry at point (3, 0)", lambda: verilog_of(INVERTER, "INV_1", table["INV_1"], (3, 0)))


def test_liberty_cell_of_another_name_fails(table):
    tap = liberty.cell(liberty.read(INVERTER), "mv272__TAP")
    fails_at(INVERTER, tap.line, "Liberty cell mv272__TAP is not mv272__INV_1",
             lambda: views.verilog_text("mv272__INV_1", table["INV_1"], tap, POINT))


# SIMULATION

def iverilog():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")


def written_views(table, folder):
    paths = []
    for path, cell in ((INVERTER, "INV_1"), (INVERTER, "TAP"), (MUX, "MUX2_TG"), (THREE_STATE, "EBUFN_2")):
        view = folder / f"mv272__{cell}.v"
        view.write_text(verilog_of(path, cell, table[cell]))
        paths.append(view)
    return paths


def simulate(sources, folder):
    compiled = folder / "run.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-gspecify", "-o", str(compiled), *map(str, sources)],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return [line.split() for line in result.stdout.splitlines() if re.match(r"[A-Z]+ [01xz] ", line)]


def test_views_with_specify_compile_with_and_without_power_pins(table, tmp_path):
    iverilog()
    written = written_views(table, tmp_path)
    for defines in ([], ["-DUSE_POWER_PINS"]):
        result = subprocess.run(
            ["iverilog", "-g2012", "-gspecify", *defines, "-o", str(tmp_path / "all.vvp"), *map(str, written)],
            capture_output=True, text=True,
        )
        assert result.returncode == 0, result.stderr


def test_inverter_output_changes_after_the_specify_delay(table, tmp_path):
    iverilog()
    view = written_views(table, tmp_path)[0]
    changes = simulate([view, CASES / "inverter_tb.v"], tmp_path)
    rise = float(entry_text(INVERTER, 'cell ("mv272__INV_1")', "cell_rise"))
    fall = float(entry_text(INVERTER, 'cell ("mv272__INV_1")', "cell_fall"))

    # A falls at 1 ns and rises at 3 ns.
    after_start = [(level, float(time)) for _, level, time in changes if float(time) > 0.5]
    assert [level for level, _ in after_start] == ["1", "0"]
    assert after_start[0][1] == pytest.approx(1 + rise, abs=1e-6)
    assert after_start[1][1] == pytest.approx(3 + fall, abs=1e-6)


def test_three_state_output_leaves_and_enters_z_after_its_delays(table, tmp_path):
    iverilog()
    view = written_views(table, tmp_path)[3]
    changes = simulate([view, CASES / "three_state_tb.v"], tmp_path)
    enable, disable = 'timing_type : "three_state_enable"', 'timing_type : "three_state_disable"'
    tz1, tz0 = float(entry_text(THREE_STATE, enable, "cell_rise")), float(entry_text(THREE_STATE, enable, "cell_fall"))
    t0z, t1z = float(entry_text(THREE_STATE, disable, "cell_rise")), float(entry_text(THREE_STATE, disable, "cell_fall"))

    # TE_B falls at 1 and 7 ns and rises at 3 and 9 ns; A falls at 5 ns while Z floats.
    after_start = [(level, float(time)) for _, level, time in changes if float(time) > 0.5]
    assert [level for level, _ in after_start] == ["1", "z", "0", "z"]
    for (_, time), expected in zip(after_start, (1 + tz1, 3 + t1z, 7 + tz0, 9 + t0z)):
        assert time == pytest.approx(expected, abs=1e-6)


# WRITTEN CELLS

CORNER = characterise.Corner("tt_027C_1v80", "tt", 1.8, 27.0)
SLEWS = (0.01, 0.1, 0.5)
LOADS = (0.001, 0.01, 0.1)

# The slowest transition reaches the 0.5 ns limit, the last slew, at
# 0.01 + (0.5 - 0.2) / (1.0 - 0.2) * (0.1 - 0.01) = 0.04375 pF.
TRANSITIONS = [0.05, 0.2, 1.0]
LIMIT_LOAD = 0.04375


def grid(value):
    return [[value] * len(LOADS) for _ in SLEWS]


def figures_of(entry, name):
    """Figures of a cell with every table filled, to be changed by each test."""
    planned = arcs.plan(entry)
    tables = {}
    for index, arc in enumerate(planned):
        for edge in ("rise", "fall"):
            transition = [[None] * len(LOADS) for _ in SLEWS] if arc.kind == arcs.DISABLE else [
                list(TRANSITIONS) for _ in SLEWS]
            tables[(index, edge)] = {"delay": grid(0.05), "slew": transition, "energy": grid(0.001)}
    vectors = [tuple(vector.items()) for vector in arcs.vectors(entry["inputs"])]
    return characterise.Figures(
        f"mv272__{name}", entry, CORNER, planned, LOADS, tables,
        capacitance={pin: {"rise": 0.002, "fall": 0.002} for pin in entry["inputs"]},
        output_capacitance={output: {"rise": 0.003, "fall": 0.003} for output in entry.get("three_state", {})},
        leakage={vector: 1.0 for vector in vectors},
    )


def written(figures):
    text = liberty_writer.library_text("case", CORNER, SLEWS, [figures], {figures.cell: 1.0}, "case")
    return liberty.cell(liberty.parse(text, "case.lib"), figures.cell)


# ENABLE ENERGY

def enable_energies(figures, pin):
    """Distinct energies of the enable arc of pin and its disable, by output edge."""
    index = {arc.kind: position for position, arc in enumerate(figures.arcs) if arc.pin == pin}
    energies = {("enable", "rise"): 0.011, ("enable", "fall"): 0.022, ("disable", "rise"): 0.033,
                ("disable", "fall"): 0.044}
    for (kind, edge), energy in energies.items():
        figures.tables[(index[arcs.ENABLE if kind == "enable" else arcs.DISABLE], edge)]["energy"] = grid(energy)


def enable_groups(cell, output, pin):
    """when of each internal_power group of the enable pin, with its rise and fall energy."""
    groups = {}
    for group in liberty.pins(cell)[output].subgroups("internal_power"):
        if group.value("related_pin") == pin:
            rise, fall = (group.subgroups(kind)[0].table.values[0][0] for kind in ("rise_power", "fall_power"))
            groups[group.value("when")] = (rise, fall)
    return groups


@pytest.fixture(scope="module")
def made_up():
    return cells.load(CASES / "three_state_cells.toml")


def test_inverting_three_state_cell_takes_each_when_from_the_data_that_gives_the_level(made_up):
    figures = figures_of(made_up["EINVP_1"], "EINVP_1")
    enable_energies(figures, "TE")

    # Z is 1 when A is 0: enabling to 1 and disabling from 1 go under !A.
    assert enable_groups(written(figures), "Z", "TE") == {"!A": (0.011, 0.044), "A": (0.033, 0.022)}


def test_ebufn_2_enable_energy_at_level_one_is_when_a():
    entry = cells.load(ROOT / "cells" / "cells.toml")["EBUFN_2"]
    figures = figures_of(entry, "EBUFN_2")
    enable_energies(figures, "TE_B")
    assert enable_groups(written(figures), "Z", "TE_B") == {"A": (0.011, 0.044), "!A": (0.033, 0.022)}


def test_output_level_that_no_data_state_gives_is_refused(made_up):
    figures = figures_of(made_up["EHIGH_1"], "EHIGH_1")
    with pytest.raises(BuildError, match="mv272__EHIGH_1: 2 side states of TE drive Z to 1, .* no single condition"):
        written(figures)


def test_enable_energy_with_two_data_inputs_is_refused(made_up):
    figures = figures_of(made_up["EAND2_1"], "EAND2_1")
    with pytest.raises(BuildError, match="mv272__EAND2_1: enable energy of TE_B is written for one data input, not 2"):
        written(figures)


# LIMITS

def test_limit_load_by_hand():
    assert liberty_writer.limits(LOADS, [[TRANSITIONS]], 0.5) == (pytest.approx(LIMIT_LOAD), pytest.approx(0.5))


@pytest.mark.parametrize("last, reaches", [(0.500001, True), (0.5, True), (0.499999, False)])
def test_transition_just_past_and_short_of_the_limit_at_the_last_load(last, reaches):
    transitions = [[[0.05, 0.2, last]]]
    if reaches:
        load, transition = liberty_writer.limits(LOADS, transitions, 0.5)
        assert load == pytest.approx(0.01 + 0.3 / (last - 0.2) * 0.09) and 0.0999 < load <= 0.1
        assert transition == pytest.approx(0.5)
    else:
        with pytest.raises(BuildError, match="reaches 0.499999 ns at the last load 0.1 pF, short of the limit"):
            liberty_writer.limits(LOADS, transitions, 0.5)


@pytest.mark.parametrize("first, passes", [(0.499999, True), (0.500001, False)])
def test_transition_just_short_of_and_past_the_limit_at_the_first_load(first, passes):
    transitions = [[[first, 0.6, 1.0]]]
    if passes:
        load, _ = liberty_writer.limits(LOADS, transitions, 0.5)
        assert load == pytest.approx(0.001 + 1e-6 / (0.6 - first) * 0.009) and 0.001 < load < 0.00101
    else:
        with pytest.raises(BuildError, match="transition 0.500001 ns at the first load 0.001 pF is past the limit"):
            liberty_writer.limits(LOADS, transitions, 0.5)


def test_transition_at_the_limit_at_the_first_load_gives_the_first_load():
    assert liberty_writer.limits(LOADS, [[[0.5, 0.6, 1.0]]], 0.5) == (0.001, 0.5)


SLOW = [[0.05, 0.2, 1.0], [0.05, 0.3, 0.7]]


@pytest.mark.parametrize("transitions", [
    [[SLOW[0]], [SLOW[1]]],
    [[SLOW[1]], [SLOW[0]]],
    [SLOW],
    [SLOW[::-1]],
], ids=["first table slower at the last load", "second table slower at the last load",
        "first row slower at the last load", "second row slower at the last load"])
def test_limit_takes_the_slowest_table_and_row_at_each_load_in_either_order(transitions):
    # Slowest at each load 0.05, 0.3, 1.0, which reaches 0.5 at 0.01 + 0.2 / 0.7 * 0.09.
    load, _ = liberty_writer.limits(LOADS, transitions, 0.5)
    assert load == pytest.approx(0.01 + 0.2 / 0.7 * 0.09)


def test_own_capacitance_comes_off_the_limit_load():
    load, _ = liberty_writer.limits(LOADS, [[TRANSITIONS]], 0.5, own=0.00375)
    assert load == pytest.approx(0.04)


@pytest.mark.parametrize("own", [0.001, 0.0011])
def test_own_capacitance_at_or_past_the_limit_load_is_refused(own):
    with pytest.raises(BuildError, match=f"own capacitance {own:g} pF is not below the limit load 0.001 pF"):
        liberty_writer.limits(LOADS, [[[0.5, 0.6, 1.0]]], 0.5, own=own)


GARBLED_LIMITS = {
    "no table": (LOADS, [], "has no transition table"),
    "empty table": (LOADS, [[]], "transition table 0 is empty"),
    "unmeasured point": (LOADS, [[[0.05, None, 1.0]]], "transition table 0 holds None"),
    "not a number": (LOADS, [[[0.05, math.nan, 1.0]]], "transition table 0 holds nan"),
    "negative transition": (LOADS, [[TRANSITIONS], [[0.05, -0.2, 1.0]]], "transition table 1 holds -0.2"),
    "text entry": (LOADS, [[[0.05, "0.2", 1.0]]], "transition table 0 holds 0.2, which is no transition"),
    "short row": (LOADS, [[[0.05, 0.2]]], r"has a row \[0.05, 0.2\] where 3 loads need entries"),
    "missing row": (LOADS, [[TRANSITIONS, None]], "has a row None where 3 loads need entries"),
    "falling loads": ((0.01, 0.001, 0.1), [[TRANSITIONS]], "is not two or more rising positive loads"),
    "one load": ((0.1,), [[[1.0]]], "is not two or more rising positive loads"),
}


@pytest.mark.parametrize("case", GARBLED_LIMITS, ids=list(GARBLED_LIMITS))
def test_garbled_or_missing_transition_table_fails(case):
    loads, transitions, message = GARBLED_LIMITS[case]
    with pytest.raises(BuildError, match=message):
        liberty_writer.limits(loads, transitions, 0.5, where="mv272__INV_1: output Y")


def test_written_output_limits_are_the_hand_values(made_up):
    inverter = written(figures_of(cells.load(CASES / "cells.toml")["INV_1"], "INV_1"))
    three_state = written(figures_of(made_up["EINVP_1"], "EINVP_1"))
    assert [liberty.pins(inverter)["Y"].value(name) for name in ("max_capacitance", "max_transition")] == [
        "0.043750", "0.50000"]
    # Own capacitance 3 fF off the limit load
    assert [liberty.pins(three_state)["Z"].value(name) for name in ("max_capacitance", "max_transition")] == [
        "0.040750", "0.50000"]


def test_writer_names_the_output_whose_table_stops_short():
    figures = figures_of(cells.load(CASES / "cells.toml")["INV_1"], "INV_1")
    figures.tables[(0, "fall")]["slew"] = [[0.05, 0.2, 0.3] for _ in SLEWS]
    figures.tables[(0, "rise")]["slew"] = [[0.05, 0.2, 0.3] for _ in SLEWS]
    with pytest.raises(BuildError, match="mv272__INV_1: output Y: transition reaches 0.3 ns at the last load"):
        written(figures)


def test_writer_refuses_an_output_without_its_transition_table():
    figures = figures_of(cells.load(CASES / "cells.toml")["INV_1"], "INV_1")
    del figures.tables[(0, "rise")]
    with pytest.raises(BuildError, match=r"mv272__INV_1: arc A to Y \(combinational\) has no rise table"):
        written(figures)


# KIT LIMITS

# The kit's last load takes and2_1 and ebufn_2 0.7 % and 1.0 % past 1.5 ns, which
# moves a load found at 1.5 ns by up to 1.2 %.
KIT_TOLERANCE = 0.015


def kit_limits(cell_name):
    library = liberty.read(KIT)
    pin, = liberty.cell(library, f"sky130_fd_sc_hd__{cell_name}").subgroups("pin")
    tables = [group.table for timing in pin.subgroups("timing") for group in timing.groups
              if group.kind in ("rise_transition", "fall_transition") and len(group.table.indices) == 2]
    found = liberty_writer.limits(tables[0].indices[1], [table.values for table in tables],
                                  float(library.value("default_max_transition")), float(pin.value("capacitance") or 0))
    return found, (float(pin.value("max_capacitance")), float(pin.value("max_transition")))


@pytest.mark.parametrize("cell_name", [
    pytest.param("inv_1", marks=pytest.mark.xfail(
        strict=True, raises=BuildError,
        reason="the kit's inv_1 tables stop at 1.49835 ns, short of its 1.5 ns default_max_transition, "
               "and our rule refuses a table that does not reach the limit")),
    "and2_1",
    "ebufn_2",
])
def test_kit_limits_follow_from_its_transition_tables(cell_name):
    (load, transition), (kit_load, kit_transition) = kit_limits(cell_name)
    assert load == pytest.approx(kit_load, rel=KIT_TOLERANCE)
    assert transition == pytest.approx(kit_transition, rel=KIT_TOLERANCE)


# LEAKAGE

@pytest.mark.parametrize("low, high", [(1.0, 3.0), (3.0, 1.0)])
def test_cell_leakage_is_the_mean_of_the_states_in_either_order(low, high):
    figures = figures_of(cells.load(CASES / "cells.toml")["INV_1"], "INV_1")
    figures.leakage = {(("A", 0),): low, (("A", 1),): high}
    cell = written(figures)
    assert float(cell.value("cell_leakage_power")) == 2.0
    assert {group.value("when"): float(group.value("value")) for group in cell.subgroups("leakage_power")} == {
        "!A": low, "A": high}
