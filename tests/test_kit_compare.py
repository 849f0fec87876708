import re
import shutil
import tomllib

import pytest

from mixvth import characterise, kit_compare, library
from mixvth.cells import load as load_cells
from mixvth.cli import main
from mixvth.errors import BuildError
from mixvth.library import ROOT

CASES = ROOT / "tests" / "cases" / "kit_compare"
EXTRACTED = ROOT / "build" / "extracted"
EBUFN_2 = load_cells(ROOT / "cells" / "cells.toml")["EBUFN_2"]
TT_27 = characterise.Corner("tt_027C_1v80", "tt", 1.8, 27.0)
BUFFER = ROOT / "tests" / "cases" / "characterise" / "ebufn.spice"


def case(name):
    return CASES / f"{name}.spice"


def rows_of(ours, kit="case_kit", output="Y"):
    pair = kit_compare.Pair(ours, kit, output, wiring=True)
    return kit_compare.layout_rows(pair, case(ours), case(kit))


def verdicts(rows):
    return [row.passed for row in rows]


# DIFFUSION AND WIRING BY HAND

def test_shared_diffusion_counts_the_source_of_one_and_the_drain_of_the_other():
    netlist = kit_compare.read_netlist(case("case_shared"), "case_shared")
    areas = kit_compare.diffusion(netlist, "Y")
    assert areas["pfet"] == pytest.approx(0.12 + 0.15, abs=1e-12)
    assert areas["nfet"] == pytest.approx(0.1, abs=1e-12)
    assert netlist.wiring_fF == pytest.approx(0.35, abs=1e-12)


def test_continuation_line_is_read_with_its_device():
    netlist = kit_compare.read_netlist(case("case_kit"), "case_kit")
    assert [(device.name, device.kind) for device in netlist.devices] == [("X0", "nfet"), ("X1", "pfet")]
    assert kit_compare.diffusion(netlist, "Y") == {"nfet": 0.2, "pfet": 0.4}


def test_wiring_sum_equals_the_hand_sum():
    # Each capacitance is at least 0.002 fF, so a dropped one or a doubled sum shows
    netlist = kit_compare.read_netlist(case("case_wiring"), "case_wiring")
    assert netlist.wiring_fF == pytest.approx(0.125 + 0.04 + 0.31 + 0.002 + 0.065, abs=1e-9)


# BOUNDS OF THE LAYOUT

def test_ratios_just_inside_pass_and_equal_wiring_passes():
    rows = rows_of("case_inside")
    assert [row.checked for row in rows[:2]] == [pytest.approx(1.2495), pytest.approx(1.24975)]
    assert rows[2].ours == rows[2].kit
    assert verdicts(rows) == [True, True, True]


def test_nfet_ratio_just_past_fails_alone():
    rows = rows_of("case_past_n")
    assert rows[0].checked == pytest.approx(1.2505)
    assert verdicts(rows) == [False, True, True]


def test_pfet_ratio_just_past_fails_alone():
    rows = rows_of("case_past_p")
    assert rows[1].checked == pytest.approx(1.25025)
    assert verdicts(rows) == [True, False, True]


def test_wiring_a_hundredth_of_a_femtofarad_over_fails():
    rows = rows_of("case_wiring_over")
    assert rows[2].ours - rows[2].kit == pytest.approx(0.01, abs=1e-9)
    assert verdicts(rows) == [True, True, False]


# FIGURES THAT CAN'T BE HAD

def test_missing_netlist_fails_every_figure_of_the_pair():
    rows = rows_of("case_absent")
    assert verdicts(rows) == [False, False, False]
    assert all("extracted netlist not found" in row.error for row in rows)
    assert all(row.ours is None and row.checked is None for row in rows)


def test_missing_net_fails():
    rows = rows_of("case_inside", output="Q")
    assert verdicts(rows) == [False, False, False]
    assert "Q is no port of case_inside" in rows[0].error


def test_net_without_diffusion_fails():
    netlist = kit_compare.read_netlist(case("case_kit"), "case_kit")
    with pytest.raises(BuildError, match="A touches no nfet drain or source"):
        kit_compare.diffusion(netlist, "A")


@pytest.mark.parametrize("ours, kit", [("case_no_area", "case_kit"), ("case_inside", "case_no_area")],
                         ids=["ours", "kit"])
def test_output_without_diffusion_area_fails_on_either_side(ours, kit):
    rows = rows_of(ours, kit)
    assert verdicts(rows) == [False, False, False]
    assert all("case_no_area.spice: Y has no pfet diffusion area" in row.error for row in rows)


@pytest.mark.parametrize("name, shown", [
    ("case_garbled_area", "X0 ad = 0.2x is no plain number"),
    ("case_garbled_wiring", "Cw1 = 2.3e-1.6 is no plain number"),
])
def test_garbled_value_fails(name, shown):
    rows = rows_of(name)
    assert verdicts(rows) == [False, False, False]
    assert shown in rows[0].error


def test_netlist_of_another_cell_fails():
    with pytest.raises(BuildError, match="subcircuit case_kit is not case_inside"):
        kit_compare.read_netlist(case("case_kit"), "case_inside")


# BOUNDS OF THE DELAYS

PAIR = kit_compare.Pair("ours", "kit", "Z", timing=True)
KIT = (0.2, 0.2)


@pytest.mark.parametrize("ours, passes", [
    ((0.1149, 0.1), True),
    ((0.1151, 0.1), False),
    ((0.1, 0.1149), True),
    ((0.1, 0.1151), False),
])
def test_rise_and_fall_within_fifteen_percent_in_either_order(ours, passes):
    rows = kit_compare.timing_rows(PAIR, ours, KIT)
    assert rows[2].checked == pytest.approx(max(ours) / min(ours))
    assert verdicts(rows) == [True, True, passes]


@pytest.mark.parametrize("ours, expected", [
    ((0.2, 0.2), [True, True, True]),
    ((0.2001, 0.2), [False, True, True]),
    ((0.2, 0.2001), [True, False, True]),
])
def test_each_edge_no_slower_than_the_kit(ours, expected):
    rows = kit_compare.timing_rows(PAIR, ours, KIT)
    assert [row.ours for row in rows[:2]] == [pytest.approx(ours[0] * 1e3), pytest.approx(ours[1] * 1e3)]
    assert verdicts(rows) == expected


@pytest.mark.parametrize("rise, fall", [(0.1, 0.12), (0.12, 0.1)], ids=["rise-faster", "fall-faster"])
def test_spread_is_the_slower_over_the_faster_in_either_order(rise, fall):
    assert kit_compare.spread("ours", rise, fall) == pytest.approx(1.2)


@pytest.mark.parametrize("rise, fall", [(0.0, 0.1), (0.1, 0.0), (-0.05, 0.169), (0.169, -0.05), (-0.1, -0.1)],
                         ids=["rise-zero", "fall-zero", "rise-negative", "fall-negative", "both-negative"])
def test_spread_of_delays_not_both_positive_is_refused(rise, fall):
    with pytest.raises(BuildError, match="^ours: rise delay .* ps and fall delay .* ps are not both positive"):
        kit_compare.spread("ours", rise, fall)


def test_negative_delay_of_ours_fails_the_spread():
    # max over min of these is -3.38, which an unguarded ratio would pass
    rows = kit_compare.timing_rows(PAIR, (-0.05, 0.169), KIT)
    assert verdicts(rows) == [True, True, False]
    assert rows[2].error == ("ours: rise delay -50 ps and fall delay 169 ps are not both positive, "
                             "so no slower-over-faster ratio is taken")


@pytest.mark.parametrize("kit", [(0.2, 0.0), (-0.01, 0.2)], ids=["fall-zero", "rise-negative"])
def test_delay_of_the_kit_not_positive_fails_the_spread(kit):
    rows = kit_compare.timing_rows(PAIR, (0.1, 0.1), kit)
    assert not rows[2].passed
    assert rows[2].error.startswith("kit: rise delay")


def test_failed_simulation_of_the_kit_fails_both_edges():
    rows = kit_compare.timing_rows(PAIR, (0.1, 0.1), "deck.sp: ngspice exited with 1")
    assert verdicts(rows) == [False, False, True]
    assert rows[0].error == rows[1].error == "deck.sp: ngspice exited with 1"


def test_failed_simulation_of_ours_fails_every_delay_figure():
    rows = kit_compare.timing_rows(PAIR, "measurement c0j0e1_d is missing", KIT)
    assert verdicts(rows) == [False, False, False]


# ONE-POINT DECK

def test_one_point_deck_has_the_slew_and_load_without_the_drive():
    deck = kit_compare.one_point_deck("case_EBUFN", BUFFER, EBUFN_2, TT_27, 2.0)
    text = deck.text()
    assert EBUFN_2["drive"] == 2
    # The output capacitance run alone has no load
    assert set(re.findall(r"alter cload_z = (\S+)", text)) == {"1e-14", "1e-18"}
    assert "alter @vin_a[pwl] = [ 0n 0 0.05n 0 0.133333n 1.8" in text
    assert "set num_threads=1" in text and "option temp=27" in text


def test_one_point_deck_keeps_the_corner_checks_of_the_log():
    deck = kit_compare.one_point_deck("case_EBUFN", BUFFER, EBUFN_2, TT_27, 2.0)
    deck.text()
    checks = {kind: wanted for kind, wanted in deck.expected.values() if kind in ("temp", "vdd")}
    assert checks == {"temp": 27.0, "vdd": 1.8}
    assert sum(kind == "temp" for kind, _ in deck.expected.values()) == len(deck.jobs)


def test_delays_of_a_missing_netlist_fail_before_simulating(tmp_path):
    with pytest.raises(BuildError, match="cell netlist not found"):
        kit_compare.edge_delays("case_absent", case("case_absent"), EBUFN_2, "Z", TT_27, 2.0, tmp_path)
    assert not any(tmp_path.iterdir())


def test_delays_of_a_netlist_with_other_ports_fail(tmp_path):
    with pytest.raises(BuildError, match="subcircuit case_kit lacks TE_B Z and has Y, which the cell table does not list"):
        kit_compare.edge_delays("case_kit", case("case_kit"), EBUFN_2, "Z", TT_27, 2.0, tmp_path)


# WHOLE COMMAND

def test_command_on_a_folder_without_netlists_fails_every_bound(kit_rules_path, tmp_path, capsys):
    out = tmp_path / "out"
    status = main(["kit-compare", "--rules", str(kit_rules_path), "--extracted", str(tmp_path / "none"),
                   "--out", str(out)])
    assert status == 1
    text = (out / "report.txt").read_text()
    assert "0 of 12 bounds pass." in text
    assert text.count("FAIL") == 12
    assert "12 of 12 bounds of issue 9 fail" in capsys.readouterr().err


def test_command_with_a_missing_pending_list_fails_before_comparing(kit_rules_path, tmp_path, capsys):
    out = tmp_path / "out"
    status = main(["kit-compare", "--rules", str(kit_rules_path), "--extracted", str(tmp_path / "none"),
                   "--out", str(out), "--pending", str(tmp_path / "absent")])
    assert status == 1
    assert f"{tmp_path / 'absent'}: pending list not found" in capsys.readouterr().err
    assert not out.exists()


# PENDING LIST

def bound(figure, checked, limit, error=None):
    if error is not None:
        return kit_compare.Row(figure, error=error)
    return kit_compare.Row(figure, checked, 1.0, checked, limit)


WIRING = "kit:mv272:X_wiring_capacitance"


@pytest.mark.parametrize("checked, listed, problems", [
    (1.0, set(), []),
    (1.0, {WIRING}, [f"{WIRING} passes; remove its row from signoff/pending"]),
    (1.01, set(), [f"{WIRING} fails and is not in signoff/pending"]),
    (1.01, {WIRING}, []),
], ids=["passes-unlisted", "passes-listed", "fails-unlisted", "fails-listed"])
def test_verdict_on_a_bound_and_the_list(checked, listed, problems):
    rows = [bound("X wiring capacitance (fF)", checked, 1.0)]
    assert kit_compare.verdict(rows, "mv272", listed) == problems


def test_verdict_names_a_listed_figure_that_could_not_be_measured():
    rows = [bound("X wiring capacitance (fF)", None, None, error="x.spice: extracted netlist not found")]
    assert kit_compare.verdict(rows, "mv272", {WIRING}) == [
        f"{WIRING} could not be measured: x.spice: extracted netlist not found"]


def test_verdict_names_a_listed_bound_that_no_row_has():
    rows = [bound("X wiring capacitance (fF)", 1.0, 1.0)]
    listed = {"kit:mv272:Y_wiring_capacitance", "kit:nokit:Y_wiring_capacitance", "plan:cell:INV_4"}
    assert kit_compare.verdict(rows, "mv272", listed) == [
        "kit:mv272:Y_wiring_capacitance is in signoff/pending, but kit-compare has no such bound"]


def test_pending_keys_skip_comments_and_blank_lines(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# HEADING\n\n   \n  # indented note\nkit:mv272:X_wiring  not met yet: a reason\n"
                    "plan:cell:INV_4\tnot built yet\n")
    assert kit_compare.pending_keys(path) == {"kit:mv272:X_wiring", "plan:cell:INV_4"}


def test_pending_keys_of_a_missing_list_fail(tmp_path):
    with pytest.raises(BuildError, match=r"absent: pending list not found"):
        kit_compare.pending_keys(tmp_path / "absent")


# AGAINST A SECOND SIMULATION

@pytest.fixture(scope="module")
def max_step_ps(kit_table):
    return characterise.load_settings(library.load("mv272", kit_table)).max_step_ps


@pytest.mark.built
@pytest.mark.parametrize("cell", ["mv272__EBUFN_2", "sky130_fd_sc_hd__ebufn_2"])
def test_delays_against_a_second_simulation(cell, max_step_ps, tmp_path, second_simulation):
    netlist = EXTRACTED / f"{cell}.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing; signoff extract signoff/mv272.toml {cell} writes it")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (rise, fall), _ = kit_compare.edge_delays(cell, netlist, EBUFN_2, "Z", TT_27, max_step_ps, tmp_path / "ours")

    # A plain PWL deck with ngspice's own step control, A up at 0.5 ns and down at 3 ns
    ramp = kit_compare.SLEW_NS / 0.6
    measured = second_simulation(netlist, f"""va a 0 pwl(0 0 0.5n 0 {0.5 + ramp}n 1.8 3n 1.8 {3 + ramp}n 0)
vte te_b 0 0
x1 a te_b vgnd vgnd vpwr vpwr z {cell}
c1 z 0 {kit_compare.LOAD_PF}p
.tran 1p 6n
.meas tran rise_delay trig v(a) val=0.9 rise=1 targ v(z) val=0.9 rise=1
.meas tran fall_delay trig v(a) val=0.9 fall=1 targ v(z) val=0.9 fall=1
""", ["rise_delay", "fall_delay"])

    # Hold to 1 %, below the 3 % that the kit's rise and fall differ by, so that a swap shows
    assert rise == pytest.approx(measured["rise_delay"] * 1e9, rel=0.01)
    assert fall == pytest.approx(measured["fall_delay"] * 1e9, rel=0.01)


SPREAD_CASES = tomllib.loads((CASES / "spread.toml").read_text())


@pytest.mark.parametrize("name", list(SPREAD_CASES))
def test_delay_pair_without_a_ratio_fails_its_row(name):
    case = SPREAD_CASES[name]
    rows = kit_compare.timing_rows(PAIR, tuple(case["ours"]), tuple(case["kit"]))
    assert not rows[2].passed and rows[2].error.startswith(case["says"])
