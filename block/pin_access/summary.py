import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from mixvth.errors import BuildError
from mixvth.files import read_text

SUPPLY_USES = ("POWER", "GROUND")
DIRECTIONS = ("HORIZONTAL", "VERTICAL")


@dataclass
class Layer:
    name: str
    direction: str
    tracks: dict = field(default_factory=lambda: {"x": [], "y": []})


@dataclass
class Point:
    x: int
    y: int
    layer: str


@dataclass
class Instance:
    master: str
    x: int
    y: int


@dataclass
class Dump:
    units: int
    layers: list
    instances: dict
    access: dict
    preferred: dict


@dataclass
class PinResult:
    cell: str
    pin: str
    count: int
    instance: Instance
    point: Point | None = None
    x_offset: int | None = None
    y_offset: int | None = None

    @property
    def passed(self):
        return self.count > 0 and self.point is not None and self.x_offset == 0 and self.y_offset == 0


# CELLS

def read_cells(lef_dir):
    """Signal pins of each cell in a folder of LEF files, in file order; supply pins are left out."""
    lef_dir = Path(lef_dir)
    if not lef_dir.is_dir():
        raise BuildError(f"{lef_dir}: LEF folder not found")
    files = sorted(lef_dir.glob("*.lef"))
    if not files:
        raise BuildError(f"{lef_dir}: no LEF files")

    cells = {}
    for path in files:
        macro = pin = None
        use = "SIGNAL"
        for number, line in enumerate(read_text(path, "LEF").splitlines(), 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            keyword = words[0]
            if keyword == "MACRO" and len(words) == 2:
                macro = words[1]
                if macro in cells:
                    raise BuildError(f"{path}:{number}: cell {macro} is defined twice")
                cells[macro] = []
            elif keyword == "PIN" and len(words) == 2 and macro and not pin:
                pin, use = words[1], "SIGNAL"
            elif keyword == "USE" and pin:
                use = words[1]
            elif keyword == "END" and len(words) == 2 and pin and words[1] == pin:
                if use not in SUPPLY_USES:
                    cells[macro].append(pin)
                pin = None
            elif keyword == "END" and len(words) == 2 and macro and words[1] == macro:
                macro = None
        if macro or pin:
            raise BuildError(f"{path}: {macro or pin} is not closed")
    if not cells:
        raise BuildError(f"{lef_dir}: the LEF files hold no cell")
    return cells


# DUMP

def read_dump(path):
    """The text that pin_access.tcl writes; every line must parse and the last must be end."""
    path = Path(path)
    lines = read_text(path, "pin access dump").splitlines()
    if not lines:
        raise BuildError(f"{path}: pin access dump is empty")

    units = None
    layers = {}
    instances = {}
    access = {}
    preferred = {}
    ended = False

    def fail(number, reason):
        raise BuildError(f"{path}:{number}: {reason}: {lines[number - 1]!r}")

    def integer(number, text, least=None):
        try:
            value = int(text)
        except ValueError:
            fail(number, f"{text!r} is not an integer")
        if least is not None and value < least:
            fail(number, f"{value} is below {least}")
        return value

    for number, line in enumerate(lines, 1):
        words = line.split()
        keyword = words[0] if words else ""
        if ended:
            fail(number, "line after end")
        if keyword != "units" and units is None:
            fail(number, "the dump must begin with its units")

        if keyword == "units" and len(words) == 2 and units is None:
            units = integer(number, words[1], least=1)
        elif keyword == "layer" and len(words) == 3:
            name, direction = words[1:]
            if name in layers:
                fail(number, f"layer {name} given twice")
            if direction not in DIRECTIONS:
                fail(number, f"direction {direction} is neither {' nor '.join(DIRECTIONS)}")
            layers[name] = Layer(name, direction)
        elif keyword == "tracks" and len(words) == 6:
            name, axis = words[1:3]
            if name not in layers:
                fail(number, f"tracks on undeclared layer {name}")
            if axis not in ("x", "y"):
                fail(number, f"axis {axis} is neither x nor y")
            origin = integer(number, words[3])
            step = integer(number, words[4], least=1)
            count = integer(number, words[5], least=1)
            layers[name].tracks[axis].append((origin, step, count))
        elif keyword == "instance" and len(words) == 6:
            name, master = words[1:3]
            if name in instances:
                fail(number, f"instance {name} given twice")
            instances[name] = Instance(master, integer(number, words[3]), integer(number, words[4]))
        elif keyword == "access" and len(words) == 4:
            name, term = words[1:3]
            if name not in instances:
                fail(number, f"access of undeclared instance {name}")
            if (name, term) in access:
                fail(number, f"access of {name}/{term} given twice")
            access[(name, term)] = integer(number, words[3], least=0)
            preferred[(name, term)] = []
        elif keyword == "preferred" and len(words) == 6:
            name, term = words[1:3]
            if (name, term) not in access:
                fail(number, f"preferred point of {name}/{term} before its access line")
            if words[5] not in layers:
                fail(number, f"preferred point on undeclared layer {words[5]}")
            preferred[(name, term)].append(Point(integer(number, words[3]), integer(number, words[4]), words[5]))
        elif keyword == "end" and len(words) == 1:
            ended = True
        else:
            fail(number, "line does not parse")

    if not ended:
        raise BuildError(f"{path}: pin access dump has no end line and may be cut short")
    return Dump(units, list(layers.values()), instances, access, preferred)


# TRACK GRID

def track_offset(value, patterns):
    """Signed distance from value to its nearest track, in database units; a tie goes to the track below."""
    distances = []
    for origin, step, count in patterns:
        below = (value - origin) // step
        for index in (below, below + 1):
            index = min(max(index, 0), count - 1)
            distances.append(value - (origin + index * step))
    return min(distances, key=lambda distance: (abs(distance), distance < 0))


def grid_layers(dump, layer_name):
    """The vertical and the horizontal layer that an access point on layer_name routes on.

    Pair the point's layer with the layer above it, as the detailed router does when it
    makes access points. In ORFS sky130hd, li1 and met2 have the same vertical tracks.
    """
    names = [layer.name for layer in dump.layers]
    index = names.index(layer_name)
    if index + 1 == len(names):
        raise BuildError(f"the dump has no layer above {layer_name}, so its grid is unknown")
    pair = dump.layers[index : index + 2]
    vertical = [layer for layer in pair if layer.direction == "VERTICAL"]
    horizontal = [layer for layer in pair if layer.direction == "HORIZONTAL"]
    if len(vertical) != 1 or len(horizontal) != 1:
        raise BuildError(f"{pair[0].name} and {pair[1].name} run the same way, so they make no grid")
    if not vertical[0].tracks["x"]:
        raise BuildError(f"the dump has no x tracks on {vertical[0].name}")
    if not horizontal[0].tracks["y"]:
        raise BuildError(f"the dump has no y tracks on {horizontal[0].name}")
    return vertical[0], horizontal[0]


# CHECK

def check(cells, dump):
    """One result for each signal pin of each cell, and the problems that no pin result shows."""
    problems = []
    results = []
    placed = {}
    for name, instance in dump.instances.items():
        placed.setdefault(instance.master, []).append(name)

    for cell, pins in cells.items():
        names = placed.get(cell, [])
        if len(names) != 1:
            problems.append(f"{cell} is placed {len(names)} times in the dump, not once")
            continue
        for pin in pins:
            key = (names[0], pin)
            if key not in dump.access:
                problems.append(f"{cell}/{pin} has no access line in the dump")
                continue
            # Report the first preferred point off the grid, or else the first one.
            result = PinResult(cell, pin, dump.access[key], dump.instances[names[0]])
            for point in dump.preferred[key]:
                vertical, horizontal = grid_layers(dump, point.layer)
                x_offset = track_offset(point.x, vertical.tracks["x"])
                y_offset = track_offset(point.y, horizontal.tracks["y"])
                if result.point is None or result.passed:
                    result.point, result.x_offset, result.y_offset = point, x_offset, y_offset
            results.append(result)
    if not any(cells.values()):
        problems.append("the cells have no signal pin to check")
    return results, problems


def fewest(results):
    """The pin with the fewest access points; ties go to the first by cell and pin."""
    if not results:
        return None
    return min(results, key=lambda result: (result.count, result.cell, result.pin))


# SUMMARY

def microns(value, units):
    """Database units in um, with enough decimals to show one unit."""
    return f"{value / units:.{len(str(units - 1))}f}"


def grid_text(offset, units):
    return "on" if offset == 0 else f"off {microns(offset, units)}"


def format_summary(command, cells, dump, results, problems):
    units = dump.units
    lines = [
        f"# Generated by {command}; do not edit.",
        "cell              pin    access points  preferred, in cell (um)  layer  x grid     y grid     result",
    ]
    for result in results:
        if result.point is None:
            where, layer, x_text, y_text = "none", "-", "-", "-"
        else:
            point = result.point
            where = f"{microns(point.x - result.instance.x, units)}, {microns(point.y - result.instance.y, units)}"
            layer = point.layer
            x_text, y_text = grid_text(result.x_offset, units), grid_text(result.y_offset, units)
        verdict = "pass" if result.passed else "FAIL"
        lines.append(
            f"{result.cell:17} {result.pin:6} {result.count:13}  {where:23}  {layer:5}  {x_text:9}  {y_text:9}  {verdict}"
        )
    for cell, pins in cells.items():
        if not pins:
            lines.append(f"{cell:17} has no signal pin")
    for problem in problems:
        lines.append(f"FAIL {problem}")

    low = fewest(results)
    if low is not None:
        lines.append(f"Fewest access points: {low.cell}/{low.pin} with {low.count}.")
    with_access = sum(result.count > 0 for result in results)
    on_grid = sum(result.passed for result in results)
    lines.append(f"Pins with an access point: {with_access} of {len(results)}.")
    lines.append(f"Pins whose preferred access point is on the track grid: {on_grid} of {len(results)}.")
    passed = on_grid == len(results) and not problems
    lines.append(f"Result: {'PASS' if passed else 'FAIL'}")
    return "\n".join(lines) + "\n", passed


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="summary.py", description="Summarise OpenROAD pin access on our cells against the track grid."
    )
    parser.add_argument("--lef", required=True, help="folder of our cell LEF files")
    parser.add_argument("--dump", required=True, help="access.txt that pin_access.tcl wrote")
    parser.add_argument("--out", help="summary file; the summary is printed as well")
    args = parser.parse_args(argv)
    command = " ".join(["block/pin_access/summary.py", "--lef", args.lef, "--dump", args.dump])
    if args.out:
        command += f" --out {args.out}"

    # Refuse a missing folder rather than make one, since a mistyped --out would
    # otherwise leave the committed summary as it was.
    try:
        if args.out and not Path(args.out).parent.is_dir():
            raise BuildError(f"{args.out}: folder {Path(args.out).parent} not found")
        cells = read_cells(args.lef)
        dump = read_dump(args.dump)
        results, problems = check(cells, dump)
        text, passed = format_summary(command, cells, dump, results, problems)
        if args.out:
            try:
                Path(args.out).write_text(text)
            except OSError as error:
                raise BuildError(f"{args.out}: summary not written ({error.strerror})") from None
    except BuildError as error:
        print(f"pin access summary: error: {error}", file=sys.stderr)
        return 2

    print(text, end="")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
