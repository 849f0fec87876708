import os
from pathlib import Path

import pytest

from mixvth import rules


def kit_rule_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit cannot be read")
    kit = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech"
    return kit / "magic/sky130A.tech", kit / "klayout/drc/sky130A_mr.drc"


@pytest.fixture(scope="session")
def kit_table():
    return rules.build_table(*kit_rule_files())


@pytest.fixture(scope="session")
def kit_rules_path(kit_table, tmp_path_factory):
    path = tmp_path_factory.mktemp("rules") / "rules.json"
    kit_table.write(path)
    return path
