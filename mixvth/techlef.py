import os
import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from mixvth.errors import BuildError
from mixvth.files import read_text
from mixvth.template import to_nm

RECT = re.compile(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;$")


def expand(text, where):
    """A path with $PDK_ROOT and the like filled in; an unset variable is an error."""
    missing = [name for name in re.findall(r"\$\{?([A-Za-z_][A-Za-z0-9_]*)", text) if name not in os.environ]
    if missing:
        raise BuildError(f"{where}: {', '.join(sorted(set(missing)))} is not set, so {text} cannot be found")
    return Path(os.path.expandvars(text))


def via_rectangles(path, name):
    """Each layer's rectangle of a fixed VIA in a technology LEF, in nm, as (x0, y0, x1, y1)."""
    path = Path(path)
    lines = read_text(path, "technology LEF").splitlines()

    start = next((index for index, line in enumerate(lines) if line.split()[:2] == ["VIA", name]), None)
    if start is None:
        raise BuildError(f"{path}: has no VIA {name}")
    rectangles = {}
    layer = None
    for number, line in enumerate(lines[start + 1:], start + 2):
        words = line.split()
        if words[:2] == ["END", name]:
            break
        if not words or words[0] == "RESISTANCE":
            continue
        if words[0] == "LAYER" and len(words) == 3 and words[2] == ";":
            layer = words[1]
            continue
        match = RECT.match(line.strip())
        if words[0] != "RECT" or layer is None or match is None:
            raise BuildError(f"{path}:{number}: line {line.strip()!r} of VIA {name} is not understood")
        try:
            x0, y0, x1, y1 = (to_nm(float(value)) for value in match.groups())
        except ValueError:
            raise BuildError(f"{path}:{number}: RECT of VIA {name} is not four numbers") from None
        if layer in rectangles or x0 >= x1 or y0 >= y1:
            raise BuildError(f"{path}:{number}: VIA {name} has a second or empty rectangle on {layer}")
        rectangles[layer] = (x0, y0, x1, y1)
    else:
        raise BuildError(f"{path}: VIA {name} has no END")
    return rectangles


# ROUTING GRID

@dataclass(frozen=True)
class Tracks:
    """A layer's routing grid in nm."""

    x_offset: int
    x_pitch: int
    y_offset: int
    y_pitch: int


def routing_tracks(path, names):
    """PITCH and OFFSET of each named ROUTING layer of a technology LEF, as Tracks in nm."""
    path = Path(path)
    blocks = _layer_blocks(path, read_text(path, "technology LEF").splitlines())
    tracks = {}
    for name in names:
        if name not in blocks:
            raise BuildError(f"{path}: has no LAYER {name}")
        tracks[name] = _layer_tracks(path, name, *blocks[name])
    return tracks


def _layer_blocks(path, lines):
    """Statements of every LAYER block by layer name, with the line that opens the block."""
    blocks = {}
    index = 0
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if len(words) != 2 or words[0] != "LAYER":
            continue
        name, start = words[1], index
        if name in blocks:
            raise BuildError(f"{path}:{start}: second LAYER {name}")
        body = []
        while index < len(lines) and lines[index].split()[:2] != ["END", name]:
            body.append((index + 1, lines[index]))
            index += 1
        if index == len(lines):
            raise BuildError(f"{path}:{start}: LAYER {name} has no END")
        blocks[name] = (start, _statements(path, name, body))
    return blocks


def _statements(path, name, body):
    """Statements of a LEF block as (line, words), without strings and comments."""
    statements, words, first = [], [], None
    for number, line in body:
        line = re.sub(r'"[^"]*"', '""', line).split("#")[0]
        for piece in re.split(r"(;)", line):
            if piece == ";":
                statements.append((first, words))
                words, first = [], None
                continue
            if piece.split() and first is None:
                first = number
            words += piece.split()
    if words:
        raise BuildError(f"{path}:{first}: statement {' '.join(words)!r} of LAYER {name} has no ;")
    return statements


def _layer_tracks(path, name, start, statements):
    found = {}
    for number, words in statements:
        if words and words[0] in ("TYPE", "PITCH", "OFFSET"):
            if words[0] in found:
                raise BuildError(f"{path}:{number}: LAYER {name} has a second {words[0]}")
            found[words[0]] = (number, words[1:])

    kind = found.get("TYPE", (start, ["no TYPE"]))[1]
    if kind != ["ROUTING"]:
        raise BuildError(f"{path}:{start}: LAYER {name} is not a ROUTING layer ({' '.join(kind)})")
    values = {}
    for keyword, least in (("PITCH", 1), ("OFFSET", 0)):
        if keyword not in found:
            raise BuildError(f"{path}:{start}: LAYER {name} has no {keyword}")
        number, words = found[keyword]
        values[keyword] = [_nm(word) for word in words]
        if not 1 <= len(words) <= 2 or any(value is None or value < least for value in values[keyword]):
            raise BuildError(
                f"{path}:{number}: {' '.join([keyword, *words])} of LAYER {name} is not one or two "
                f"{'positive' if least else 'non-negative'} lengths in whole nm"
            )

    # One value stands for both directions.
    x_pitch, y_pitch = values["PITCH"] * 2 if len(values["PITCH"]) == 1 else values["PITCH"]
    x_offset, y_offset = values["OFFSET"] * 2 if len(values["OFFSET"]) == 1 else values["OFFSET"]
    return Tracks(x_offset, x_pitch, y_offset, y_pitch)


def _nm(word):
    try:
        value = Decimal(word) * 1000
    except InvalidOperation:
        return None
    if not value.is_finite() or value != value.to_integral_value():
        return None
    return int(value)
