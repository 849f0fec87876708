import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mixvth import cells, liberty, views
from mixvth.errors import BuildError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
INVERTER = CASES / "inverter.lib"
MUX = CASES / "mux.lib"
THREE_STATE = CASES / "three_state.lib"
POINT = (1, 2)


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
