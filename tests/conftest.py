import pytest

from mixvth import rules
from mixvth.compact import RuleValues
from mixvth.errors import BuildError


@pytest.fixture(scope="session")
def kit_table():
    try:
        return rules.build_table(*rules.kit_files())
    except BuildError as error:
        pytest.fail(f"the kit's rules cannot be read: {error}")


@pytest.fixture(scope="session")
def kit_rules_path(kit_table, tmp_path_factory):
    path = tmp_path_factory.mktemp("rules") / "rules.json"
    kit_table.write(path)
    return path


@pytest.fixture(scope="session")
def kit_values(kit_table):
    return RuleValues(kit_table)


@pytest.fixture
def edited(tmp_path):
    """Copy of an input file with one edit, which must apply exactly once."""

    def copy_with(path, old, new):
        text = path.read_text()
        assert text.count(old) == 1, f"{old!r} must occur once in {path.name}"
        copy = tmp_path / path.name
        copy.write_text(text.replace(old, new))
        return copy

    return copy_with


@pytest.fixture
def stale_build(tmp_path):
    """A build folder holding a view of mv272 in each view folder, as an earlier build leaves them."""
    build = tmp_path / "build"
    for view in ("gds", "lef", "verilog"):
        folder = build / "mv272" / view
        folder.mkdir(parents=True)
        (folder / f"mv272__OLD.{view}").write_text("left by an earlier build\n")
    return build
