import re
import shutil

import pytest

from mixvth import characterise
from mixvth.cells import load as load_cells
from mixvth.library import ROOT

CASE = ROOT / "tests" / "cases" / "characterise" / "inverter.spice"
SS_125 = characterise.Corner("ss_125C_1v60", "ss", 1.6, 125.0)


@pytest.fixture(scope="module")
def hot_session(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    entry = load_cells(ROOT / "cells" / "cells.toml")["INV_1"]
    settings = characterise.Settings((SS_125,), SS_125.name, (0.04, 0.5), (0.002, 0.02), (0, 0), 2.0)
    deck = characterise.Deck("case_INV", CASE, entry, "ss", (SS_125,), settings, settings.loads)
    folder = tmp_path_factory.mktemp("hot")
    session = characterise.Session("case_INV", "ss", folder, deck)
    return session, characterise.run_session(session)


def test_hot_corner_runs_at_125C_and_its_log_passes(hot_session):
    session, (results, _) = hot_session
    (figures,) = results
    assert figures.corner == SS_125
    assert figures.tables[(0, "fall")]["delay"][1][1] > 0


def test_every_run_printed_the_corner_temperature(hot_session):
    session, _ = hot_session
    log = (session.folder / "ngspice.out").read_text()
    seen = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    assert seen == {125.0}
