import itertools
from dataclasses import dataclass

from mixvth.cells import evaluate
from mixvth.errors import BuildError

COMBINATIONAL = "combinational"
ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"


@dataclass(frozen=True)
class Arc:
    """A Liberty timing arc, with the side states whose slowest delay it takes."""

    output: str
    pin: str
    kind: str
    sense: str
    when: str | None
    sides: tuple


@dataclass(frozen=True)
class Event:
    """One input edge of a run, the output edge that it is measured on, and what is measured.

    measure is "both", "timing", "energy", "none" or "hold". A "hold" event changes no
    level. It opens the period in which the output is held for the disable edge that
    follows, and the hold would add to that edge's energy, so a disable's energy
    comes from another edge.
    """

    pin: str
    level: int
    arc: Arc | None = None
    edge: str | None = None
    measure: str = "both"


@dataclass(frozen=True)
class Run:
    """A transient from a start vector through a list of input edges."""

    start: tuple
    events: tuple

    def levels(self):
        return dict(self.start)


def vectors(pins):
    """Every input vector of the pins, in binary order with the first pin most significant."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def condition(side):
    """A Liberty condition that holds in this side state alone."""
    return "&".join(pin if level else f"!{pin}" for pin, level in side)


def _with(side, pin, level):
    return dict(side, **{pin: level})


def _value(expression, levels):
    return int(evaluate(expression, levels))


def _enabled(entry, output, levels):
    enable = entry.get("three_state", {}).get(output)
    return enable is None or not evaluate(enable, levels)


# ARC PLAN

def plan(entry):
    """The timing arcs of a cell-table entry, from its function and three-state enables."""
    arcs = []
    for output in entry["outputs"]:
        function = entry["function"][output]
        for pin in entry["inputs"]:
            others = [other for other in entry["inputs"] if other != pin]
            arcs += _combinational(entry, output, function, pin, others)
            arcs += _three_state(entry, output, function, pin, others)
    return arcs


def _combinational(entry, output, function, pin, others):
    senses = {}
    for side in vectors(others):
        low, high = _with(side, pin, 0), _with(side, pin, 1)
        if not (_enabled(entry, output, low) and _enabled(entry, output, high)):
            continue
        before, after = _value(function, low), _value(function, high)
        if before == after:
            continue
        sense = POSITIVE if after else NEGATIVE
        senses.setdefault(sense, []).append(tuple(side.items()))

    if len(senses) == 1:
        (sense, sides), = senses.items()
        return [Arc(output, pin, COMBINATIONAL, sense, None, tuple(sides))]
    arcs = []
    for sense, sides in senses.items():
        for side in sides:
            arcs.append(Arc(output, pin, COMBINATIONAL, sense, condition(side), (side,)))
    return arcs


def _three_state(entry, output, function, pin, others):
    enable = entry.get("three_state", {}).get(output)
    if enable is None:
        return []
    sides, off_levels = [], set()
    for side in vectors(others):
        low, high = _with(side, pin, 0), _with(side, pin, 1)
        if _enabled(entry, output, low) == _enabled(entry, output, high):
            continue
        off_levels.add(0 if not _enabled(entry, output, low) else 1)
        sides.append(tuple(side.items()))
    if not sides:
        return []
    if len(off_levels) > 1:
        raise BuildError(f"{pin} disables {output} at either level, by side state")
    off = off_levels.pop()
    enable_sense = NEGATIVE if off else POSITIVE
    disable_sense = POSITIVE if off else NEGATIVE
    return [
        Arc(output, pin, ENABLE, enable_sense, None, tuple(sides)),
        Arc(output, pin, DISABLE, disable_sense, None, tuple(sides)),
    ]


# RUNS

def _nearest_opposite(entry, output, function, pin, on, side, others):
    """The side state closest to this one that drives the output to the other rail."""
    target = 1 - _value(function, _with(dict(side), pin, on))
    found = []
    for other in vectors(others):
        levels = _with(other, pin, on)
        if _enabled(entry, output, levels) and _value(function, levels) == target:
            changes = sum(other[name] != level for name, level in side)
            found.append((changes, tuple(other.items())))
    if not found:
        raise BuildError(f"{output} can't start at the rail opposite to its enabled level")
    return min(found)[1]


def runs(entry, arcs):
    """The transients that measure every arc, each side state in a run of its own."""
    result = []
    for arc in arcs:
        if arc.kind == COMBINATIONAL:
            function = entry["function"][arc.output]
            for side in arc.sides:
                levels = dict(side)
                rise_out = _value(function, _with(levels, arc.pin, 1))
                events = (
                    Event(arc.pin, 1, arc, "rise" if rise_out else "fall"),
                    Event(arc.pin, 0, arc, "fall" if rise_out else "rise"),
                )
                result.append(Run(tuple(_with(levels, arc.pin, 0).items()), events))
        elif arc.kind == ENABLE:
            disable = next(
                other for other in arcs
                if other.kind == DISABLE and other.pin == arc.pin and other.output == arc.output
            )
            result += _three_state_runs(entry, arc, disable)
    return result


def _three_state_runs(entry, enable, disable):
    """Each run ends enabled from the other rail, then disables from the driven level."""
    function = entry["function"][enable.output]
    on = 0 if enable.sense == NEGATIVE else 1
    others = [pin for pin in entry["inputs"] if pin != enable.pin]
    result = []
    for side in enable.sides:
        levels = dict(side)
        out = _value(function, _with(levels, enable.pin, on))
        start = dict(_nearest_opposite(entry, enable.output, function, enable.pin, on, side, others))
        events = [Event(enable.pin, 1 - on, disable, "fall" if out == 0 else "rise", "energy")]
        events += [Event(pin, levels[pin], measure="none") for pin in others if start[pin] != levels[pin]]
        events.append(Event(enable.pin, on, enable, "rise" if out else "fall"))
        events.append(Event(enable.pin, on, disable, "fall" if out else "rise", "hold"))
        events.append(Event(enable.pin, 1 - on, disable, "fall" if out else "rise", "timing"))
        result.append(Run(tuple(_with(start, enable.pin, on).items()), tuple(events)))
    return result


def quiet_side(entry, pin):
    """A side state in which the pin toggles no output and no enable, or None."""
    others = [other for other in entry["inputs"] if other != pin]
    for side in vectors(others):
        low, high = _with(side, pin, 0), _with(side, pin, 1)
        quiet = all(
            _enabled(entry, output, low) == _enabled(entry, output, high)
            and (not _enabled(entry, output, low)
                 or _value(entry["function"][output], low) == _value(entry["function"][output], high))
            for output in entry["outputs"]
        )
        if quiet:
            return tuple(side.items())
    return None


def disabled_vector(entry, output):
    """The input vector nearest the spacer state that disables the output."""
    spacer = entry.get("spacer", {})
    found = [
        (sum(vector[pin] != spacer.get(pin, 0) for pin in vector), tuple(vector.items()))
        for vector in vectors(entry["inputs"])
        if not _enabled(entry, output, vector)
    ]
    if not found:
        raise BuildError(f"{output} is never disabled")
    return min(found)[1]


# WORST CASE

def slowest(candidates):
    """The candidate with the greatest delay; each is (delay, slew, energy, side)."""
    if not candidates:
        raise BuildError("no side state to take the slowest of")
    return max(candidates, key=lambda candidate: candidate[0])
