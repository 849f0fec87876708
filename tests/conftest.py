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
