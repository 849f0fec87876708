import klayout.db as db
import pytest

from mixvth import implants, library
from mixvth.compact import RuleValues
from mixvth.errors import BuildError
from mixvth.recover import NFET, PFET_HVT

WIDTH = 4600
HEIGHT = 4080


# FIXTURES

@pytest.fixture(scope="module")
def values(kit_table):
    values = RuleValues(kit_table)

    # The cases below are laid out for these values.
    assert [values.nm(name) for name in ("hvtp.1", "hvtp.2", "hvtp.3", "lvtn.9")] == [380, 380, 180, 740]
    return values


@pytest.fixture(scope="module")
def margin(values):
    margin = library.load("mv12t", values.rules).frame.island_margin
    assert margin == 190
    return margin


# HELPERS

def gate(x, y=1500, width=150, length=1000):
    return db.Box(x, y, x + width, y + length)


def hvt(*boxes):
    return [(f"M{index}", PFET_HVT, box) for index, box in enumerate(boxes)]


def draw(gates, values, margin):
    return implants.islands(gates, values, WIDTH, HEIGHT, margin, "case")


def edge_gate(edge, gap):
    """A gate whose island lies gap nm inside the margin of one cell edge."""
    reach = 190 + 180 + gap
    if edge == "left":
        return gate(reach)
    if edge == "right":
        return gate(WIDTH - reach - 150)
    if edge == "bottom":
        return gate(2000, y=reach)
    return gate(2000, y=HEIGHT - reach - 1000)


# ISLANDS

# Islands of gates 2000 and 2000 + 150 + 360 + gap nm apart lie gap nm apart after hvtp.3.
@pytest.mark.parametrize("gap, count", [(375, 1), (385, 2)], ids=["closer-than-hvtp.2", "farther"])
def test_islands_under_the_spacing_merge(gap, count, values, margin):
    drawn = draw(hvt(gate(2000), gate(2000 + 150 + 360 + gap)), values, margin)
    assert len(list(drawn["hvtp"].merged().each())) == count


@pytest.mark.parametrize("edge", ["left", "right", "bottom", "top"])
def test_island_within_the_edge_margin_is_refused(edge, values, margin):
    with pytest.raises(BuildError, match="implant edge policy"):
        draw(hvt(edge_gate(edge, -5)), values, margin)


@pytest.mark.parametrize("edge", ["left", "right", "bottom", "top"])
def test_island_at_the_edge_margin_is_drawn(edge, values, margin):
    island = draw(hvt(edge_gate(edge, 0)), values, margin)["hvtp"].bbox()
    gaps = {"left": island.left, "right": WIDTH - island.right, "bottom": island.bottom, "top": HEIGHT - island.top}
    assert gaps[edge] == margin


def test_narrow_island_is_widened_to_hvtp1(values, margin):
    island = draw(hvt(gate(2000, width=10)), values, margin)["hvtp"].bbox()
    assert (island.width(), island.height()) == (380, 1360)


def test_nfet_of_standard_threshold_takes_no_island(values, margin):
    assert draw([("M0", NFET, gate(2000, y=400, length=650))], values, margin) == {}


# GATE MARGINS
# Half of lvtn.9 is 0.37 um, the greatest of the gate rules' halves.

def near_edge(side, gap):
    return gate(gap) if side == "left" else gate(WIDTH - gap - 150)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["near-first", "near-last"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_gate_inside_half_of_lvtn9_is_refused(side, order, values):
    gates = [("MNEAR", NFET, near_edge(side, 365)), ("MMID", NFET, gate(2000))]
    with pytest.raises(BuildError, match=r"MNEAR .* under half of lvtn\.9 \(0\.370 um\)"):
        implants.check_gate_margins([gates[index] for index in order], values, WIDTH, "case")


@pytest.mark.parametrize("side", ["left", "right"])
def test_gate_at_half_of_lvtn9_passes(side, values):
    implants.check_gate_margins([("MNEAR", NFET, near_edge(side, 370))], values, WIDTH, "case")
