import functools
import os
import re
from pathlib import Path

import pytest

from mixvth import liberty
from mixvth.library import ROOT

LIBERTY = ROOT / "lib" / "mv272" / "tt_027C_1v80.lib"
VERILOG = ROOT / "cells" / "verilog" / "mv272" / "mv272__INV_1.v"
NETLIST = ROOT / "build" / "extracted" / "mv272__INV_1.spice"


def liberty_table(cell, group, timing_type="combinational"):
    """Rows of a table of a cell's first timing group of this type, read with regular expressions alone."""
    text = LIBERTY.read_text()
    start = text.index(f'cell ("{cell}")')
    end = text.find('\n    cell (', start)
    body = text[start:end if end > 0 else len(text)]
    timing = next(part for part in body.split("timing () {")[1:] if f"timing_type : {timing_type};" in part)
    table = re.search(rf'{group} \("delay_template"\) \{{(.*?)\}}', timing, re.S).group(1)
    slews = [float(x) for x in re.search(r'index_1 \("([^"]*)"\)', table).group(1).split(",")]
    loads = [float(x) for x in re.search(r'index_2 \("([^"]*)"\)', table).group(1).split(",")]
    rows = [[float(x) for x in row.split(",")] for row in re.findall(r'"([-\d., ]+)"', table.split("values", 1)[1])]
    return slews, loads, rows


# SPECIFY AGAINST LIBERTY

def test_inverter_specify_delays_are_the_liberty_entries_at_the_point():
    header, = re.findall(r"at table point \((\d+), (\d+)\)", VERILOG.read_text())
    slew, load = int(header[0]), int(header[1])
    rise, fall = re.search(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", VERILOG.read_text()).groups()
    assert float(rise) == liberty_table("mv272__INV_1", "cell_rise")[2][slew][load]
    assert float(fall) == liberty_table("mv272__INV_1", "cell_fall")[2][slew][load]


# SECOND SIMULATION

@pytest.mark.built
def test_inverter_delays_against_a_second_simulation(second_simulation):
    slews, loads, rises = liberty_table("mv272__INV_1", "cell_rise")
    _, _, falls = liberty_table("mv272__INV_1", "cell_fall")
    slew, load = slews[2], loads[2]
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing; make all writes it")

    # A pulse source and the simulator's own step control
    ramp = slew / 0.6
    measured = second_simulation(NETLIST, f"""va a 0 pulse(0 1.8 0.2n {ramp}n {ramp}n 4n 10n)
x1 a vgnd vgnd vpwr vpwr y mv272__INV_1
c1 y 0 {load}p
.tran 1p 8n
.meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
""", ["fall_delay", "rise_delay"])
    assert measured["fall_delay"] * 1e9 == pytest.approx(falls[2][2], rel=0.03)
    assert measured["rise_delay"] * 1e9 == pytest.approx(rises[2][2], rel=0.03)


@pytest.mark.built
@pytest.mark.parametrize("level, edge", [(1, "fall"), (0, "rise")])
def test_disable_delay_against_a_second_simulation(second_simulation, level, edge):
    """signoff does not simulate disable arcs, so the release is timed again from the gate of the output devices."""
    netlist = ROOT / "build" / "extracted" / "mv272__EBUFN_2.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing; make all writes it")
    slews, loads, rows = liberty_table("mv272__EBUFN_2", f"cell_{edge}", "three_state_disable")
    ramp = slews[1] / 0.6
    vdd = 1.8
    held = 0.9 * vdd if level else 0.1 * vdd
    gate, device, width, rail, on = ("up", "pfet_01v8_hvt", 1.0, "vpwr", 0.0) if level else \
        ("down", "nfet_01v8", 0.65, "vgnd", vdd)

    # Static current of MPZ0 and MPZ1, or MNZ0 and MNZ1, of cells/src/EBUFN_2.cdl against
    # their gate, with the output held a tenth of the supply off the driven rail
    devices = f"""vgate gate 0 {on}
x0 held gate {rail} {rail} sky130_fd_pr__{device} w={width} l=0.15
x1 held gate {rail} {rail} sky130_fd_pr__{device} w={width} l=0.15
vheld held 0 {held}
.dc vgate {on} {vdd - on} {0.0005 if on == 0 else -0.0005}
"""
    before = second_simulation(netlist, devices + f".meas dc before find i(vheld) at={on}\n", ["before"], vdd)["before"]
    assert (before > 0) == bool(level), f"the devices drive {before} A at the start"
    found = second_simulation(netlist, devices + f".meas dc gate when i(vheld)={0.1 * before}\n", ["gate"], vdd)

    # The cell's own gate node reaching that level, from the input's midpoint
    measured = second_simulation(netlist, f"""va a 0 {level * vdd}
vte te_b 0 pwl(0 0 1n 0 {1 + ramp}n {vdd})
x1 a te_b vgnd vgnd vpwr vpwr z mv272__EBUFN_2
vz z 0 {held}
.tran 1p 3n
.meas tran release trig v(te_b) val={vdd / 2} rise=1 targ v(x1.{gate}) val={found["gate"]} cross=1
""", ["release"], vdd)
    assert measured["release"] * 1e9 == pytest.approx(rows[1][1], rel=0.05, abs=0.002)


@pytest.mark.built
def test_disable_delays_do_not_follow_the_load():
    """The held output leaves the load uncharged, so a table that grows with load times the testbench."""
    for edge in ("rise", "fall"):
        _, _, rows = liberty_table("mv272__EBUFN_2", f"cell_{edge}", "three_state_disable")
        for row in rows:
            assert max(row) - min(row) <= 0.002, (edge, row)


# LIMITS AGAINST THE KIT

KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" \
    / "sky130_fd_sc_hd__tt_025C_1v80.lib"
SHORT = "signoff/pending, plan:liberty:max_capacitance: the output rises slower than the kit's"


@functools.cache
def parsed(path):
    return liberty.read(path)


def max_capacitance(path, cell, pin):
    return float(liberty.pins(liberty.cell(parsed(path), cell))[pin].value("max_capacitance"))


@pytest.mark.built
@pytest.mark.parametrize("ours, kit, pin", [
    pytest.param("INV_1", "inv_1", "Y", marks=pytest.mark.xfail(strict=True, reason=SHORT)),
    pytest.param("AND2_MT", "and2_1", "X", marks=pytest.mark.xfail(strict=True, reason=SHORT)),
    pytest.param("MUX2_TG", "mux2_1", "X", marks=pytest.mark.xfail(strict=True, reason=SHORT)),
    ("EBUFN_2", "ebufn_2", "Z"),
])
def test_max_capacitance_is_no_smaller_than_the_kit_cells(ours, kit, pin):
    if not KIT_LIBERTY.exists():
        pytest.fail(f"{KIT_LIBERTY} is missing")
    assert max_capacitance(LIBERTY, f"mv272__{ours}", pin) >= max_capacitance(KIT_LIBERTY, f"sky130_fd_sc_hd__{kit}", pin)
