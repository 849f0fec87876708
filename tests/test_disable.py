import shutil

import pytest

from mixvth import arcs, characterise
from mixvth.cells import load as load_cells
from mixvth.errors import BuildError
from mixvth.library import ROOT

CASES = ROOT / "tests" / "cases" / "characterise"
TT_27 = characterise.Corner("tt_027C_1v80", "tt", 1.8, 27.0)
SETTINGS = characterise.Settings((TT_27,), TT_27.name, (0.04,), (0.002,), (0, 0), 2.0)


def disable_session(cell, netlist, folder):
    """A session of the three-state runs of EBUFN_2 alone, on one grid point."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    entry = load_cells(ROOT / "cells" / "cells.toml")["EBUFN_2"]
    deck = characterise.Deck(cell, CASES / netlist, entry, "tt", (TT_27,), SETTINGS, SETTINGS.loads)
    deck.jobs = [job for job in deck.jobs
                 if job.kind == "leakage" or job.kind == "timing" and job.run.events[0].pin == "TE_B"]
    return characterise.Session(cell, "tt", folder, deck)


def disable_figures(deck):
    """Names of the delay of each disable edge, by edge."""
    return {
        event.edge: characterise.name_of(0, job_index, event_index, "d")
        for job_index, job in enumerate(deck.jobs)
        for event_index, event in enumerate(job.run.events)
        if event.arc and event.arc.kind == arcs.DISABLE and event.measure == "timing"
    }


def test_driver_that_is_never_released_never_meets_the_disable_threshold(tmp_path):
    session = disable_session("case_HELD", "held_on.spice", tmp_path)
    with pytest.raises(BuildError):
        characterise.run_session(session)

    # The enable pin moves, so the trigger is met and only the target is not
    log = (tmp_path / "ngspice.out").read_text()
    for edge, name in disable_figures(session.deck).items():
        assert f"Error: measure  {name}  trig(TARG) : out of interval" in log, edge


def test_released_driver_meets_it_on_both_edges(tmp_path):
    session = disable_session("case_EBUFN", "ebufn.spice", tmp_path)
    (figures,), _ = characterise.run_session(session)
    values = characterise.read_log((tmp_path / "ngspice.out").read_text(), session.deck.expected, "case")
    for edge, name in disable_figures(session.deck).items():
        assert 0 < values[name] < 1e-9, (edge, values[name])
