import re
import tomllib

import pytest

from mixvth import arcs, characterise, liberty_writer
from mixvth.cells import load as load_cells
from mixvth.errors import BuildError
from mixvth.library import ROOT

TABLE = load_cells(ROOT / "cells" / "cells.toml")
CASES = ROOT / "tests" / "cases" / "characterise"
SS_125 = characterise.Corner("ss_125C_1v60", "ss", 1.6, 125.0)
SETTINGS = characterise.Settings((SS_125,), "ss_125C_1v60", (0.01, 0.1), (0.001, 0.01), (0, 0), 2.0)


def log_of(**values):
    lines = ["Doing analysis at TEMP = 125.000000 and TNOM = 27.000000"]
    lines += [f"{name}             =  {value} from=  0.000000e+00 to=  1.0e-09" for name, value in values.items()]
    return "\n".join(lines) + "\n"


EXPECTED = {"c0j0_t": ("temp", 125.0), "c0j0_v": ("vdd", 1.6), "c0j0e0_d": ("value", None)}
GOOD = {"c0j0_t": "1.250000e+02", "c0j0_v": "1.600000e+00", "c0j0e0_d": "5.153019e-11"}


# LOG READER

def test_log_at_the_corner_passes():
    values = characterise.read_log(log_of(**GOOD), EXPECTED, "case.log")
    assert values == {"c0j0_t": 125.0, "c0j0_v": 1.6, "c0j0e0_d": 5.153019e-11}


def test_hot_corner_simulated_at_27C_fails():
    with pytest.raises(BuildError, match="simulated at 27 C, not the corner's 125 C"):
        characterise.read_log(log_of(**dict(GOOD, c0j0_t="2.700000e+01")), EXPECTED, "case.log")


@pytest.mark.parametrize("shown, passes", [("125.009", True), ("125.011", False), ("124.989", False)])
def test_temperature_just_inside_and_past_the_tolerance(shown, passes):
    log = log_of(**dict(GOOD, c0j0_t=shown))
    if passes:
        characterise.read_log(log, EXPECTED, "case.log")
    else:
        with pytest.raises(BuildError, match="not the corner's 125 C"):
            characterise.read_log(log, EXPECTED, "case.log")


@pytest.mark.parametrize("shown, passes", [("1.6009", True), ("1.6011", False), ("1.8", False)])
def test_supply_just_inside_and_past_the_tolerance(shown, passes):
    log = log_of(**dict(GOOD, c0j0_v=shown))
    if passes:
        characterise.read_log(log, EXPECTED, "case.log")
    else:
        with pytest.raises(BuildError, match="not the corner's 1.6 V"):
            characterise.read_log(log, EXPECTED, "case.log")


def test_missing_measurement_fails():
    values = dict(GOOD)
    del values["c0j0e0_d"]
    with pytest.raises(BuildError, match="measurement c0j0e0_d is missing"):
        characterise.read_log(log_of(**values), EXPECTED, "case.log")


def test_ngspice_error_line_fails():
    log = log_of(**GOOD) + "Error: measure  c0j0e1_d  trig(TRIG) : out of interval\n"
    with pytest.raises(BuildError, match=r"case.log:5: ngspice error"):
        characterise.read_log(log, EXPECTED, "case.log")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_log_fails(text):
    with pytest.raises(BuildError, match="the log is empty"):
        characterise.read_log(text, EXPECTED, "case.log")


@pytest.mark.parametrize("shown", ["5.1e-1x", "nan", "inf", "-"])
def test_garbled_number_fails(shown):
    with pytest.raises(BuildError, match=r"c0j0e0_d = .* is no number"):
        characterise.read_log(log_of(**dict(GOOD, c0j0e0_d=shown)), EXPECTED, "case.log")


def test_figure_printed_twice_fails():
    log = log_of(**GOOD) + "c0j0e0_d = 6.0e-11\n"
    with pytest.raises(BuildError, match="c0j0e0_d is printed twice"):
        characterise.read_log(log, EXPECTED, "case.log")


@pytest.mark.parametrize("shown", ["1e999", "-1e999"])
def test_figure_beyond_a_float_fails(shown):
    with pytest.raises(BuildError, match=r"c0j0e0_d = .* is not finite"):
        characterise.read_log(log_of(**dict(GOOD, c0j0e0_d=shown)), EXPECTED, "case.log")


def test_timestep_too_small_is_named_with_its_run():
    log = (CASES / "log_timestep.out").read_text()
    expected = dict(EXPECTED, c0j1e0_d=("value", None))
    with pytest.raises(characterise.Aborted, match=r"c0j1 \(Timestep too small\)") as stopped:
        characterise.read_log(log, expected, "case.log")
    assert stopped.value.jobs == ((0, 1),)


def test_figures_of_the_other_runs_are_read_past_a_stopped_one():
    log = (CASES / "log_timestep.out").read_text()
    expected = dict(EXPECTED, c0j1e0_d=("value", None))
    values = characterise.read_log(log, expected, "case.log", skip=((0, 1),))
    assert values == {"c0j0_t": 125.0, "c0j0_v": 1.6, "c0j0e0_d": 5.153019e-11}


def test_aborted_run_is_named_as_such():
    log = log_of(**GOOD).replace("Doing", "job c0j0\nDoing") + "tran simulation(s) aborted\n"
    with pytest.raises(characterise.Aborted, match=r"c0j0 \(aborted\)"):
        characterise.read_log(log, EXPECTED, "case.log")


def test_stopped_run_before_any_job_fails():
    with pytest.raises(BuildError, match="before the first job"):
        characterise.read_log("doAnalyses: TRAN:  Timestep too small\n", EXPECTED, "case.log")


# ARC PLAN

def test_inverter_has_one_negative_arc():
    (arc,) = arcs.plan(TABLE["INV_1"])
    assert (arc.pin, arc.output, arc.kind, arc.sense, arc.when) == ("A", "Y", "combinational", "negative_unate", None)


def test_mux_select_arcs_split_by_data_levels():
    select = [arc for arc in arcs.plan(TABLE["MUX2_TG"]) if arc.pin == "S"]
    assert {(arc.when, arc.sense) for arc in select} == {("!A0&A1", "positive_unate"), ("A0&!A1", "negative_unate")}
    data = [arc for arc in arcs.plan(TABLE["MUX2_TG"]) if arc.pin == "A0"]
    assert len(data) == 1 and data[0].when is None and len(data[0].sides) == 2


def test_three_state_arcs_of_the_enable_pin():
    found = {(arc.pin, arc.kind, arc.sense) for arc in arcs.plan(TABLE["EBUFN_2"])}
    assert found == {
        ("A", "combinational", "positive_unate"),
        ("TE_B", "three_state_enable", "negative_unate"),
        ("TE_B", "three_state_disable", "positive_unate"),
    }


def test_enabled_output_starts_at_the_other_rail():
    entry = TABLE["EBUFN_2"]
    enables = 0
    for run in arcs.runs(entry, arcs.plan(entry)):
        levels = run.levels()
        held = None
        for event in run.events:
            if not levels["TE_B"]:
                held = int(arcs.evaluate(entry["function"]["Z"], levels))
            if event.arc is not None and event.arc.kind == arcs.ENABLE:
                assert held == (0 if event.edge == "rise" else 1)
                enables += 1
            levels[event.pin] = event.level
    assert enables == 2


def test_slowest_picks_the_greatest_delay_in_either_order():
    fast, slow = (0.10, 0.05, 1.0, "fast"), (0.12, 0.04, 0.5, "slow")
    assert arcs.slowest([fast, slow])[3] == "slow"
    assert arcs.slowest([slow, fast])[3] == "slow"


def test_slowest_of_nothing_fails():
    with pytest.raises(BuildError, match="no side state"):
        arcs.slowest([])


# FIGURES

NETLISTS = {"EBUFN_2": ("case_EBUFN", CASES / "ebufn.spice")}


def deck_of(cell):
    entry = TABLE[cell]
    name, netlist = NETLISTS.get(cell, (f"mv272__{cell}", "case.spice"))
    deck = characterise.Deck(name, netlist, entry, "ss", (SS_125,), SETTINGS, SETTINGS.loads)
    for corner_index, corner in enumerate(deck.corners):
        for job_index, job in enumerate(deck.jobs):
            deck._job(corner_index, corner, job_index, job)
    return deck


def filled(deck, delay_of=None):
    """Every expected figure, each delay from delay_of(job, event) where given."""
    values = {}
    for job_index, job in enumerate(deck.jobs):
        for name in deck.expected:
            if not name.startswith(f"c0j{job_index}") or name[len(f"c0j{job_index}")] not in "e_":
                continue
            values[name] = {"q": -1e-14, "w": 0.0, "p": -1.6e-15, "d": 1e-10, "s": 5e-11, "i": -1e-12, "b": 0.0, "h": 0.0,
                            "t": 125.0, "v": 1.6}[name[-1]]
            if name.endswith("_d") and delay_of:
                event = int(name[len(f"c0j{job_index}e"):-2])
                values[name] = delay_of(job, job.run.events[event])
    return values


@pytest.mark.parametrize("delay, passes", [(-0.0083, True), (-0.0084, False), (-0.05, False)])
def test_delay_before_the_input_moves_is_refused(delay, passes):
    # The fastest input ramps over 0.01 / 0.6 ns, so it starts 0.00833 ns before its midpoint.
    deck = deck_of("INV_1")
    values = filled(deck, lambda job, event: delay * 1e-9 if job.slew == 0 else 1e-10)
    if passes:
        assert characterise.figures(deck, values, 0).tables[(0, "fall")]["delay"][0][0] == pytest.approx(delay)
    else:
        with pytest.raises(BuildError, match=r"mv272__INV_1 at ss_125C_1v60: A to Y .* slew 0.01 ns.*"
                                             r"earlier than the input starts to move"):
            characterise.figures(deck, values, 0)


@pytest.mark.parametrize("transition", [0.0, -1e-11])
def test_transition_at_or_below_zero_is_refused(transition):
    deck = deck_of("INV_1")
    values = filled(deck)
    values["c0j0e1_s"] = transition
    with pytest.raises(BuildError, match="transition .* ns is not positive"):
        characterise.figures(deck, values, 0)


def disable_names(deck):
    """The held-current names of every disable edge, with the edge."""
    found = []
    for job_index, job in enumerate(deck.jobs):
        for event_index, event in enumerate(job.run.events):
            if event.arc and event.arc.kind == arcs.DISABLE and event.measure == "timing":
                found.append((characterise.name_of(0, job_index, event_index, "h"), event.edge))
    return found


@pytest.mark.parametrize("wrong", ["fall", "rise"])
def test_held_current_of_the_wrong_sense_is_refused(wrong):
    deck = deck_of("EBUFN_2")
    values = filled(deck)
    for name, edge in disable_names(deck):
        values[name] = 1e-4 if edge == "fall" else -1e-4
        if edge == wrong:
            values[name] = -values[name]
    with pytest.raises(BuildError, match=f"TE_B to Z \\(three_state_disable\\) {wrong}.*not the sense"):
        characterise.figures(deck, values, 0)


# DISABLE DECK

def test_disable_holds_the_output_a_tenth_off_its_rail():
    deck = deck_of("EBUFN_2")
    lines = deck.text().splitlines()
    for job_index, job in enumerate(deck.jobs):
        edges = [event.edge for event in job.run.events if event.measure == "hold"]
        if not edges:
            continue
        start = lines.index(f"echo job {characterise.name_of(0, job_index)}")
        level = next(line for line in lines[start:] if line.startswith("alter @vhold_level_z[pwl]"))
        last = float(level.split()[-2])
        # From high the output is held at 1.44 V of 1.6, from low at 0.16 V.
        assert last == pytest.approx(1.44 if edges[0] == "fall" else 0.16)


def test_disable_is_timed_to_a_tenth_of_the_held_current():
    deck = deck_of("EBUFN_2")
    text = deck.text()
    measures = [line for line in text.splitlines() if line.startswith("meas tran") and "_r val=" in line]
    assert measures and all("targ c0j" in line and "_r val=0.1 fall=1" in line for line in measures)


def test_devices_on_the_output_are_probed_with_their_sense():
    deck = deck_of("EBUFN_2")
    probes, current = deck.release("Z")
    assert sorted(probe.split(".")[2] for probe in probes) == ["xnz0", "xnz1", "xpz0", "xpz1"]
    assert current.count("-@m.xcell.xnz") == 2 and current.count("-@m.xcell.xpz") == 0


def test_output_reached_by_something_other_than_a_transistor_is_refused(tmp_path):
    netlist = tmp_path / "case.spice"
    netlist.write_text((CASES / "ebufn.spice").read_text().replace(".ends", "R0 Z VGND 1e9\n.ends"))
    deck = characterise.Deck("case_EBUFN", netlist, TABLE["EBUFN_2"], "ss", (SS_125,), SETTINGS, SETTINGS.loads)
    with pytest.raises(BuildError, match="R0 on Z is no instance of a kit transistor"):
        deck.text()


# PORTS

def and2_deck(netlist):
    entry = TABLE["AND2_MT"]
    return characterise.Deck("mv272__AND2_MT", CASES / netlist, entry, "ss", (SS_125,), SETTINGS, SETTINGS.loads)


def test_cell_is_wired_by_the_names_of_its_netlist_ports():
    line = next(line for line in and2_deck("and2_swapped.spice").text().splitlines() if line.startswith("xcell"))
    assert line == "xcell b a vgnd vnb vpb vpwr x mv272__AND2_MT"


@pytest.mark.parametrize("netlist, message", [
    ("and2_renamed.spice", "lacks B and has IN, which the cell table does not list"),
    ("and2_missing.spice", "lacks VNB$"),
    ("and2_extra.spice", "has EN, which the cell table does not list"),
    ("and2_twice.spice", "names port A twice"),
])
def test_netlist_with_other_ports_stops_the_cell(netlist, message):
    with pytest.raises(BuildError, match=message):
        and2_deck(netlist).text()


@pytest.mark.parametrize("slow_level", [0, 1])
def test_table_takes_the_slowest_side_state_in_either_order(slow_level):
    deck = deck_of("MUX2_TG")

    def delay_of(job, event):
        return 2e-10 if job.run.levels()["A1"] == slow_level else 1e-10

    result = characterise.figures(deck, filled(deck, delay_of), 0)
    index = next(i for i, arc in enumerate(deck.arcs) if arc.pin == "A0")
    assert result.tables[(index, "rise")]["delay"][1][1] == pytest.approx(0.2)


@pytest.mark.parametrize("greater_level", [0, 1])
def test_energy_takes_the_greatest_side_state_in_either_order(greater_level):
    deck = deck_of("MUX2_TG")
    values = filled(deck)
    for job_index, job in enumerate(deck.jobs):
        if job.kind == "timing" and job.run.levels().get("A1") == greater_level and job.run.events[0].pin == "A0":
            for event_index in range(len(job.run.events)):
                values[characterise.name_of(0, job_index, event_index, "q")] = -3e-14
    result = characterise.figures(deck, values, 0)
    index = next(i for i, arc in enumerate(deck.arcs) if arc.pin == "A0")
    fall = result.tables[(index, "fall")]["energy"][1][1]
    slew, load = SETTINGS.slews[1], SETTINGS.loads[1]
    period = (slew / 0.6 + characterise.SETTLE_NS + characterise.SETTLE_NS_PER_PF * load) * 1e-9
    assert fall == pytest.approx((1.6 * 3e-14 - 1.6e-12 * period) * 1e12)


def test_energy_by_hand_less_leakage_and_load():
    deck = deck_of("INV_1")
    result = characterise.figures(deck, filled(deck), 0)
    # Supply charge 10 fC at 1.6 V, leakage 1 pA at 1.6 V over the period, and on the
    # rising output the load's C V^2.
    slew, load = SETTINGS.slews[1], SETTINGS.loads[1]
    period = (slew / 0.6 + characterise.SETTLE_NS + characterise.SETTLE_NS_PER_PF * load) * 1e-9
    base = 1.6 * 1e-14 - 1.6e-12 * period
    rise = result.tables[(0, "rise")]["energy"][1][1]
    fall = result.tables[(0, "fall")]["energy"][1][1]
    assert fall == pytest.approx(base * 1e12)
    assert rise == pytest.approx((base - load * 1e-12 * 1.6 ** 2) * 1e12)


def test_pin_capacitance_is_charge_over_swing():
    deck = deck_of("INV_1")
    result = characterise.figures(deck, filled(deck), 0)
    # The rising edge draws 1.6 fC from the source at 1.6 V; the falling one gives it back.
    assert result.capacitance["A"]["rise"] == pytest.approx(0.001)
    assert result.capacitance["A"]["fall"] == pytest.approx(-0.001)


def test_leakage_is_supply_power_in_nanowatts():
    deck = deck_of("INV_1")
    result = characterise.figures(deck, filled(deck), 0)
    assert result.leakage[(("A", 0),)] == pytest.approx(1.6e-3)


# LIBERTY WRITER

def test_unmeasured_grid_point_is_refused():
    deck = deck_of("INV_1")
    result = characterise.figures(deck, filled(deck), 0)
    result.tables[(0, "rise")]["delay"][0][1] = None
    with pytest.raises(BuildError, match="grid point that was not measured"):
        liberty_writer.library_text("case", SS_125, SETTINGS.slews, [result], {"mv272__INV_1": 1.0}, "case")


def test_cell_without_area_is_refused():
    deck = deck_of("INV_1")
    result = characterise.figures(deck, filled(deck), 0)
    with pytest.raises(BuildError, match="no area"):
        liberty_writer.library_text("case", SS_125, SETTINGS.slews, [result], {}, "case")


# SETTINGS

def test_area_from_the_lef_size(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO cell\n  SIZE 1.380 BY 2.720 ;\nEND cell\n")
    assert characterise.area_of(lef) == pytest.approx(3.7536)


@pytest.mark.parametrize("text, message", [
    (None, "LEF not found"),
    ("MACRO cell\nEND cell\n", "has no SIZE"),
    ("MACRO cell\n  SIZE 1.38x BY 2.72 ;\n", "is no pair of numbers"),
])
def test_missing_or_garbled_lef_fails(tmp_path, text, message):
    lef = tmp_path / "cell.lef"
    if text is not None:
        lef.write_text(text)
    with pytest.raises(BuildError, match=message):
        characterise.area_of(lef)


@pytest.mark.parametrize("text, message", [
    ("", "has no \\[\\[corner\\]\\]"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n', "lacks a name, process, vdd or temp"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n', "lacks a name, process, vdd or temp"),
])
def test_missing_or_garbled_corners_fail(tmp_path, text, message):
    path = tmp_path / "case.limits.toml"
    path.write_text(text)
    with pytest.raises(BuildError, match=message):
        characterise.load_corners(path)


@pytest.mark.parametrize("case, message", [
    ("corner_twice", "corner tt_027C_1v80 is given twice"),
    ("corner_vdd_zero", "corner tt_027C_0v00: vdd 0.0 is not a positive supply"),
    ("corner_vdd_negative", "corner tt_027C_n1v80: vdd -1.8 is not a positive supply"),
    ("corner_temp_nan", "corner tt_nan_1v80: temp nan is not a finite temperature"),
    ("corner_temp_inf", "corner tt_inf_1v80: temp inf is not a finite temperature"),
])
def test_corner_that_cannot_be_is_refused(case, message):
    with pytest.raises(BuildError, match=message):
        characterise.load_corners(CASES / f"{case}.toml")


# CHARACTERISE SECTION

GOOD_SECTION = '''[characterise]
typical = "tt_027C_1v80"
slews = [0.01, 0.1]
loads = [0.001, 0.01]
specify_point = [1, 1]
max_step_ps = 2
'''


def library_with(tmp_path, section):
    from types import SimpleNamespace

    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "case.limits.toml").write_text(
        '[[corner]]\nname = "tt_027C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    template = tmp_path / "case.toml"
    template.write_text(section)
    return SimpleNamespace(frame=SimpleNamespace(path=template), root=tmp_path, name="case")


def test_characterise_section_is_read(tmp_path):
    settings = characterise.load_settings(library_with(tmp_path, GOOD_SECTION))
    assert settings.slews == (0.01, 0.1) and settings.specify_point == (1, 1)
    assert settings.corners == (characterise.Corner("tt_027C_1v80", "tt", 1.8, 27.0),)


def test_row272_section_and_mv272_corners_are_read():
    from types import SimpleNamespace

    library = SimpleNamespace(frame=SimpleNamespace(path=ROOT / "templates" / "row272.toml"), root=ROOT, name="mv272")
    settings = characterise.load_settings(library)
    assert len(settings.slews) == len(settings.loads) == 5
    assert [corner.name for corner in settings.corners] == ["tt_027C_1v80", "ss_125C_1v60"]


@pytest.mark.parametrize("old, new, message", [
    ("[characterise]", "[elsewhere]", "has no \\[characterise\\] section"),
    ("max_step_ps = 2\n", "", "has no max_step_ps"),
    ("slews = [0.01, 0.1]", "slews = [0.1, 0.01]", "slews must rise strictly"),
    ("slews = [0.01, 0.1]", "slews = [0.01, 0.01]", "slews must rise strictly"),
    ("slews = [0.01, 0.1]", 'slews = [0.01, "fast"]', "slews must be a list of positive numbers"),
    ("loads = [0.001, 0.01]", "loads = [0.001, 0.01, 0.1]", "loads has 3 entries, not 2"),
    ("loads = [0.001, 0.01]", "loads = [0.0, 0.01]", "loads must be a list of positive numbers"),
    ("specify_point = [1, 1]", "specify_point = [2, 1]", "specify_point must be two grid indices"),
    ("specify_point = [1, 1]", "specify_point = [1]", "specify_point must be two grid indices"),
    ("specify_point = [1, 1]", "specify_point = [true, 1]", "specify_point must be two grid indices"),
    ("max_step_ps = 2", "max_step_ps = 0", "max_step_ps must be a positive number"),
    ("max_step_ps = 2", "max_step_ps = true", "max_step_ps must be a positive number"),
    ('typical = "tt_027C_1v80"', 'typical = "ss_125C_1v60"', "typical ss_125C_1v60 is no corner of case"),
])
def test_missing_or_garbled_characterise_section_fails(tmp_path, old, new, message):
    assert GOOD_SECTION.count(old) == 1
    with pytest.raises(BuildError, match=message):
        characterise.load_settings(library_with(tmp_path, GOOD_SECTION.replace(old, new)))


# RETRIES

FIGURE = {"q": -1e-14, "w": 0.0, "p": -1.6e-15, "d": 1e-10, "s": 5e-11, "i": -1e-12, "b": 0.0}


def stand_in(deck, stops, calls, shown=None):
    """A simulator that prints every expected figure, and stops the runs in stops on each call it names.

    shown maps the last letter of a figure's name to the text printed for it instead.
    """

    def simulate(folder, deck_name, log_path):
        text = (folder / deck_name).read_text()
        calls.append(text)
        lines = []
        for line in text.splitlines():
            if not line.startswith("echo job "):
                continue
            job = line.split()[-1]
            lines.append(f"job {job}")
            if job in stops.get(len(calls), ()):
                lines.append("doAnalyses: TRAN:  Timestep too small; time = 7.025e-09, timestep = 2.5e-24")
                lines.append("tran simulation(s) aborted")
                continue
            for name, (kind, wanted) in deck.expected.items():
                if name.startswith(job) and name[len(job)] in "e_":
                    value = wanted if kind in ("temp", "vdd") else (shown or {}).get(name[-1], FIGURE[name[-1]])
                    lines.append(f"{name} = {value}")
        return "\n".join(lines) + "\n"

    return simulate


def inverter_session(tmp_path):
    entry = TABLE["INV_1"]
    deck = characterise.Deck("case_INV", CASES / "inverter.spice", entry, "ss", (SS_125,), SETTINGS, SETTINGS.loads)
    return characterise.Session("case_INV", "ss", tmp_path, deck)


def test_stopped_run_is_run_again_alone_at_half_the_step(tmp_path, monkeypatch):
    session, calls = inverter_session(tmp_path), []
    monkeypatch.setattr(characterise, "simulate", stand_in(session.deck, {1: {"c0j1"}}, calls))
    (figures,), _ = characterise.run_session(session)
    assert len(calls) == 2
    assert [line for line in calls[1].splitlines() if line.startswith("echo job")] == ["echo job c0j1"]
    assert "tran 0.5p" in calls[1] and " 0 1p" in calls[1]
    assert figures.tables[(0, "rise")]["delay"][0][1] == pytest.approx(0.1)


def test_run_that_stops_every_time_fails_after_the_stated_retries(tmp_path, monkeypatch):
    session, calls = inverter_session(tmp_path), []
    stops = {attempt: {"c0j1"} for attempt in range(1, characterise.RETRIES + 2)}
    monkeypatch.setattr(characterise, "simulate", stand_in(session.deck, stops, calls))
    with pytest.raises(BuildError, match=r"c0j1 \(Timestep too small\); still stopped after 2 runs at a halved step"):
        characterise.run_session(session)
    assert len(calls) == characterise.RETRIES + 1


FIGURE_CASES = tomllib.loads((CASES / "figures.toml").read_text())


@pytest.mark.parametrize("name", list(FIGURE_CASES))
def test_figure_that_cannot_be_stops_the_session(name, tmp_path, monkeypatch):
    case = FIGURE_CASES[name]
    session, calls = inverter_session(tmp_path), []
    monkeypatch.setattr(characterise, "simulate", stand_in(session.deck, {}, calls, {case["figure"]: case["value"]}))
    with pytest.raises(BuildError, match=re.escape(case["says"])):
        characterise.run_session(session)
