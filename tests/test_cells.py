import re
from pathlib import Path

import pytest

from mixvth import cells
from mixvth.errors import BuildError

ROOT = Path(__file__).resolve().parent.parent
GOOD = ROOT / "tests" / "cases" / "cells" / "small.toml"


# HELPERS

def variant(old, new, tmp_path):
    """Copy of the good table with one edit, which must apply exactly once."""
    text = GOOD.read_text()
    assert text.count(old) == 1, f"{old!r} must occur once in {GOOD.name}"
    copy = tmp_path / GOOD.name
    copy.write_text(text.replace(old, new))
    return copy


def fails(path, cell, why):
    with pytest.raises(BuildError) as error:
        cells.load(path)
    message = str(error.value)
    assert message.startswith(f"{path}: {cell}: "), message
    assert why in message


# GOOD TABLES

def test_real_cell_table_loads():
    table = cells.load(ROOT / "cells" / "cells.toml")
    assert {"INV_1", "TAP", "FILL"} <= set(table)
    assert table["INV_1"]["ports"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert table["INV_1"]["function"] == {"Y": "!A"}
    assert table["TAP"]["kind"] == "tap"


def test_small_table_loads():
    table = cells.load(GOOD)
    assert list(table) == ["NAND2", "EBUFN", "TAP", "FILL"]
    nand = table["NAND2"]
    assert (nand["inputs"], nand["outputs"]) == (["A", "B"], ["Y"])
    assert nand["spacer"] == {"A": 0, "B": 1}
    assert table["EBUFN"]["three_state"] == {"Z": "TE_B"}
    assert table["EBUFN"]["libraries"] == ["mv272", "mv12t"]
    assert (table["FILL"]["inputs"], table["FILL"]["function"]) == ([], {})


# FILES

def test_missing_table_names_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(BuildError, match=re.escape(f"{path}: cell table not found")):
        cells.load(path)


def test_garbled_table_names_file(tmp_path):
    path = variant("[TAP]", "[TAP", tmp_path)
    with pytest.raises(BuildError, match=re.escape(f"{path}: cell table does not parse")):
        cells.load(path)


def test_table_not_in_utf8_names_file(tmp_path):
    path = tmp_path / "latin1.toml"
    path.write_bytes(GOOD.read_text().replace("[TAP]", "# \u00b5m\n[TAP]").encode("latin-1"))
    with pytest.raises(BuildError, match=re.escape(f"{path}: cell table does not parse")):
        cells.load(path)


# BAD ENTRIES

@pytest.mark.parametrize("old, new, cell, why", [
    ("[NAND2]", 'note = "draft"\n\n[NAND2]', "note", "is not a table"),
    ("B = 1 }", "B = 1 }\nsize = 1", "NAND2", "unknown key size"),
    ('kind = "tap"', 'kind = "well"', "TAP", "kind must be one of logic, tap, fill"),
    ('kind = "fill"\n', "", "FILL", "kind must be one of"),
    ('libraries = ["mv272"]\nkind = "tap"', 'kind = "tap"', "TAP", "libraries is missing"),
    ('["mv272", "mv12t"]', "[]", "EBUFN", "libraries is missing"),
    ('ports = "VGND VNB VPB VPWR"\n', "", "FILL", "ports is missing"),
    ('ports = "A B VGND', 'ports = "A VGND', "NAND2", "pin B is not in ports"),
    ('inputs = "A B"', 'inputs = "A"', "NAND2", "port B has no direction"),
    ('function = { Z = "A" }', "function = {}", "EBUFN", "function must give every output"),
    ('Y = "!(A & B)" }', 'Y = "!(A & B)", W = "A" }', "NAND2", "function must give every output"),
    ("spacer = { A = 0, B = 1 }", "spacer = { A = 0 }", "NAND2", "spacer must give every input"),
    ("spacer = { A = 0, TE_B = 0 }", "spacer = { TE_B = 0 }", "EBUFN", "spacer must give every input"),
    ("B = 1 }", "B = 2 }", "NAND2", "spacer level of B is not 0 or 1"),
    ("B = 1 }", "B = -1 }", "NAND2", "spacer level of B is not 0 or 1"),
    ('three_state = { Z = "TE_B" }', 'three_state = { X = "TE_B" }', "EBUFN", "X is not an output"),
    ("!(A & B)", "!(A & C)", "NAND2", "expression of Y names C, which is no input"),
    ('Z = "TE_B"', 'Z = "TE"', "EBUFN", "expression of Z names TE, which is no input"),
    ('Y = "!(A & B)"', 'Y = "!(A @ B)"', "NAND2", "expression of Y is garbled"),
    ('Y = "!(A & B)"', "Y = 1", "NAND2", "expression of Y is garbled"),
], ids=[
    "not-a-table", "unknown-key", "bad-kind", "missing-kind", "missing-libraries", "empty-libraries",
    "missing-ports", "pin-not-in-ports", "port-without-direction", "function-misses-output",
    "function-of-non-output", "spacer-misses-input", "spacer-misses-first-input", "spacer-level-2",
    "spacer-level-minus-1", "three-state-of-non-output", "expression-names-non-input",
    "enable-names-non-input", "expression-with-stray-character", "expression-not-a-string",
])
def test_bad_entry_is_named(tmp_path, old, new, cell, why):
    fails(variant(old, new, tmp_path), cell, why)


# Each of these passes the character check and would reach the Verilog view verbatim.
@pytest.mark.parametrize("expression", ["!(A & B", "A &"], ids=["unbalanced", "dangling-operator"])
def test_malformed_expression_is_garbled(tmp_path, expression):
    path = variant('Y = "!(A & B)"', f'Y = "{expression}"', tmp_path)
    fails(path, "NAND2", "expression of Y is garbled")
