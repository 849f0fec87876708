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
