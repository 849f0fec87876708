import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from mixvth.errors import BuildError
from mixvth.files import read_toml

LEVELS = ("gnd", "via_n", "n0", "n1", "low", "strap_n", "mid", "between", "strap_p", "high", "p0", "p1", "p2", "via_p", "pwr")
TRACK = re.compile(r"t(\d+)$")
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


@dataclass
class Device:
    row: str
    slot: int
    gate: str
    width: float


@dataclass
class Diffusion:
    row: str
    slot: int
    net: str
    contacted: bool
    rows: tuple | None = None


@dataclass
class GateContact:
    slot: int
    part: str
    level: str
    at: float
    vertical: bool
    contacted: bool = True


@dataclass
class Point:
    slot: float
    level: str
    via: bool = False


@dataclass
class Stick:
    path: Path
    slots: int
    devices: list = field(default_factory=list)
    diffusions: list = field(default_factory=list)
    contacts: list = field(default_factory=list)
    wires: dict = field(default_factory=dict)
    boxes: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    wide_pins: set = field(default_factory=set)

    def device(self, row, slot):
        for device in self.devices:
            if device.row == row and device.slot == slot:
                return device
        return None

    def diffusion(self, row, slot):
        for item in self.diffusions:
            if item.row == row and item.slot == slot:
                return item
        return None


# PARSING

def _fail(path, item, why):
    raise BuildError(f"{path}: {item}: {why}")


def _level(path, item, text):
    if text in LEVELS or TRACK.match(text):
        return text
    _fail(path, item, f"unknown level {text!r}")


def _point(path, item, text):
    via = text.endswith("*")
    try:
        slot, level = text.rstrip("*").split(":")
        return Point(float(slot), _level(path, item, level), via)
    except ValueError:
        _fail(path, item, f"point {text!r} is not SLOT:LEVEL")


def _row(path, row, text):
    tokens = text.split()
    devices, diffusions = [], []
    for slot, token in enumerate(tokens):
        if token == ".":
            continue
        if slot % 2:
            gate, _, width = token.partition(":")
            if not NET.match(gate) or not width:
                _fail(path, f"{row} slot {slot}", f"gate {token!r} is not NET:W")
            try:
                value = float(width)
            except ValueError:
                _fail(path, f"{row} slot {slot}", f"width of {token!r} is not a number")
            if not math.isfinite(value) or value <= 0:
                _fail(path, f"{row} slot {slot}", f"width of {token!r} is not a positive length")
            devices.append(Device(row, slot, gate, value))
        else:
            contacted = not token.startswith("~")
            net = token.lstrip("~")
            if not NET.match(net):
                _fail(path, f"{row} slot {slot}", f"diffusion {token!r} is not a net")
            diffusions.append(Diffusion(row, slot, net, contacted))
    return len(tokens), devices, diffusions


def _section(path, raw, name):
    section = raw.get(name, {})
    if not isinstance(section, dict):
        _fail(path, name, "is not a table")
    return section


def load(path):
    path = Path(path)
    raw = read_toml(path, "stick")

    known = {"n", "p", "contact", "rows", "li1", "met1", "poly", "pin"}
    for key in raw:
        if key not in known:
            _fail(path, key, "unknown section")
    for row in ("n", "p"):
        if not isinstance(raw.get(row), str):
            _fail(path, row, "row is missing")

    count_n, devices, diffusions = _row(path, "n", raw["n"])
    count_p, more_devices, more_diffusions = _row(path, "p", raw["p"])
    if count_n != count_p or count_n % 2 == 0:
        _fail(path, "n, p", "rows need the same odd number of slots")
    stick = Stick(path, count_n, devices + more_devices, diffusions + more_diffusions)

    for item in stick.diffusions:
        if item.slot in (0, count_n - 1) and not item.contacted:
            _fail(path, f"{item.row} slot {item.slot}", "a row end needs a contact")

    # GATE CONTACTS
    for key, value in _section(path, raw, "contact").items():
        if not isinstance(value, str):
            _fail(path, f"contact {key}", "value is not a string")
        slot_text, _, part = key.partition(".")
        try:
            slot = int(slot_text)
        except ValueError:
            _fail(path, f"contact {key}", "key is not SLOT or SLOT.n or SLOT.p")
        if slot % 2 == 0 or not 0 < slot < count_n or part not in ("", "n", "p"):
            _fail(path, f"contact {key}", "key is not a gate slot")
        # "poly@LEVEL" runs the gate to a [poly] wire at LEVEL and draws no contact
        if value.startswith("poly@"):
            level = _level(path, f"contact {key}", value[len("poly@"):])
            stick.contacts.append(GateContact(slot, part, level, float(slot), False, contacted=False))
            continue
        text = value.split("/")
        vertical = text[1:] == ["v"]
        if len(text) > 1 and not vertical:
            _fail(path, f"contact {key}", f"pad {value!r} is not LEVEL[@SLOT][/v]")
        level, _, at = text[0].partition("@")
        try:
            position = float(at) if at else float(slot)
        except ValueError:
            _fail(path, f"contact {key}", f"slot of {value!r} is not a number")
        stick.contacts.append(GateContact(slot, part, _level(path, f"contact {key}", level), position, vertical))

    # CONTACT ROWS
    for key, value in _section(path, raw, "rows").items():
        if not isinstance(value, str):
            _fail(path, f"rows {key}", "value is not a string")
        slot_text, _, row = key.partition(".")
        item = stick.diffusion(row, int(slot_text)) if slot_text.isdigit() else None
        if item is None:
            _fail(path, f"rows {key}", "names no diffusion column")
        item.rows = tuple(_level(path, f"rows {key}", name) for name in value.split())

    # WIRES
    for layer in ("li1", "met1", "poly"):
        for net, lines in _section(path, raw, layer).items():
            if not NET.match(net) or not isinstance(lines, list) or not all(isinstance(line, str) for line in lines):
                _fail(path, f"{layer} {net}", "needs a list of polylines")
            for line in lines:
                words = line.split()

                # "box SLOT:LEVEL SLOT:LEVEL" fills the rectangle between two points
                if words[:1] == ["box"]:
                    corners = [_point(path, f"{layer} {net}", text) for text in words[1:]]
                    if layer != "li1" or len(corners) != 2 or any(point.via for point in corners):
                        _fail(path, f"{layer} {net}", f"{line!r} is not 'box SLOT:LEVEL SLOT:LEVEL' in li1")
                    stick.boxes.append((layer, net, *corners))
                    continue
                points = [_point(path, f"{layer} {net}", text) for text in words]
                if len(points) < 2:
                    _fail(path, f"{layer} {net}", f"polyline {line!r} has one point")
                if layer == "li1" and any(point.via for point in points):
                    _fail(path, f"{layer} {net}", "li1 polylines mark no contacts")
                if layer == "met1" and not any(point.via for point in points):
                    _fail(path, f"{layer} {net}", f"{line!r} marks no via")
                for first, second in zip(points, points[1:]):
                    if first.slot != second.slot and first.level != second.level:
                        _fail(path, f"{layer} {net}", f"{line!r} has a diagonal step")
                stick.wires.setdefault(layer, []).append((net, points))

    # PINS
    # "SLOT:LEVEL [LEVEL ...] [wide]" names the pin's grid crossings, all in one
    # column; "wide" asks for a pad-wide li1 patch at each.
    for net, text in _section(path, raw, "pin").items():
        words = text.split() if isinstance(text, str) else []
        if words[-1:] == ["wide"]:
            stick.wide_pins.add(net)
            words = words[:-1]
        if not words:
            _fail(path, f"pin {net}", "value is not SLOT:LEVEL [LEVEL ...] [wide]")
        first, *more = words
        point = _point(path, f"pin {net}", first)
        if point.via:
            _fail(path, f"pin {net}", "a pin marks no via")
        levels = [point.level] + [_level(path, f"pin {net}", level) for level in more]
        if len(set(levels)) < len(levels):
            _fail(path, f"pin {net}", "names a level twice")
        stick.pins[net] = [Point(point.slot, level) for level in levels]
    return stick
