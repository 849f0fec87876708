import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

from mixvth.errors import BuildError
from mixvth.files import read_toml

RULE_REFERENCE = re.compile(r"\{([^{}]+)\}")
NM_PER_UM = 1000


def to_nm(value_um):
    return int(round(value_um * NM_PER_UM))


# FORMULAS

def evaluate(text, rules, where):
    """Value in um of a template formula such as "{poly.2} / 2 + {poly.8}"."""
    from mixvth.rules import resolve

    if re.search(r"[A-Za-z_]", RULE_REFERENCE.sub("", text)):
        raise BuildError(f"{where}: formula {text!r} holds something other than numbers, rules and + - * /")
    names = []

    def substitute(match):
        names.append(match.group(1).strip())
        return f"_r{len(names) - 1}"

    expression = RULE_REFERENCE.sub(substitute, text)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise BuildError(f"{where}: formula {text!r} does not parse") from error
    values = {f"_r{index}": resolve(rules, name, where) for index, name in enumerate(names)}
    return _arithmetic(tree.body, values, f"{where}: formula {text!r}")


def _arithmetic(node, values, where):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id in values:
        return float(values[node.id])
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -_arithmetic(node.operand, values, where)
    if isinstance(node, ast.BinOp):
        left = _arithmetic(node.left, values, where)
        right = _arithmetic(node.right, values, where)
        if isinstance(node.op, ast.Add):
            return left + right
        if isinstance(node.op, ast.Sub):
            return left - right
        if isinstance(node.op, ast.Mult):
            return left * right
        if isinstance(node.op, ast.Div):
            if right == 0:
                raise BuildError(f"{where} divides by zero")
            return left / right
    raise BuildError(f"{where} holds something other than numbers, rules and + - * /")


# TEMPLATE

@dataclass
class Template:
    path: Path
    values: dict

    def um(self, section, key):
        try:
            return self.values[section][key]
        except KeyError:
            raise BuildError(f"{self.path}: [{section}] has no {key}") from None

    def nm(self, section, key):
        value = self.um(section, key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BuildError(f"{self.path}: [{section}] {key} = {value!r} is not a number")
        return to_nm(value)

    def flag(self, section, key):
        value = self.um(section, key)
        if not isinstance(value, bool):
            raise BuildError(f"{self.path}: [{section}] {key} = {value!r} is not true or false")
        return value

    def count(self, section, key, least=1):
        value = self.um(section, key)
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise BuildError(f"{self.path}: [{section}] {key} = {value!r} is not a whole number of at least {least}")
        return value

    def names(self, section, key):
        value = self.um(section, key)
        if not isinstance(value, list) or not value or not all(isinstance(name, str) for name in value):
            raise BuildError(f"{self.path}: [{section}] {key} = {value!r} is not a list of names")
        return tuple(value)

    def text(self, section, key):
        value = self.um(section, key)
        if not isinstance(value, str):
            raise BuildError(f"{self.path}: [{section}] {key} = {value!r} is not a name")
        return value


def load(path, rules):
    path = Path(path)
    raw = read_toml(path, "template")

    values = {}
    for section, items in raw.items():
        if not isinstance(items, dict):
            raise BuildError(f"{path}: {section} is not a section")
        values[section] = {}
        for key, value in items.items():
            where = f"{path} [{section}] {key}"
            if isinstance(value, str) and RULE_REFERENCE.search(value):
                value = evaluate(value, rules, where)
            values[section][key] = value
    return Template(path, values)


# ROW FRAME

@dataclass(frozen=True)
class Select:
    nsdm_top: int
    psdm_bottom: int
    overhang: int
    npc_margin: int


@dataclass(frozen=True)
class Frame:
    """A template's row in integer nanometres, checked against the rule table."""

    path: Path
    libraries: tuple
    site: str
    site_width: int
    height: int
    rail: int
    rail_li: int
    grid_x0: int
    grid_dx: int
    grid_y0: int
    grid_dy: int
    tracks: int
    nwell_bottom: int
    nwell_overhang: int
    hvtp_band: bool
    hvtp_bottom: int | None
    island_margin: int | None
    select: Select | None
    length: int
    width_min: int
    n_width_max: int
    p_width_max: int
    margin: int
    via: str = ""
    via_li1: tuple = ()
    via_met1: tuple = ()
    input_crossings: int = 1
    output_crossings: int = 1
    signal_met1_tracks: int = 0
    tech_lef: Path | None = None

    @property
    def n_bottom(self):
        return self.margin

    @property
    def p_top(self):
        return self.height - self.margin

    def track(self, index):
        return self.grid_y0 + index * self.grid_dy


def load_frame(path, rules):
    template = load(path, rules)
    where = template.path
    grid = to_nm(rules.grid)

    def number(section, key):
        value = template.nm(section, key)
        if value % grid:
            raise BuildError(f"{where}: [{section}] {key} = {value / NM_PER_UM:g} um is off the {grid} nm grid")
        return value

    def positive(section, key):
        value = number(section, key)
        if value <= 0:
            raise BuildError(f"{where}: [{section}] {key} = {value / NM_PER_UM:g} um is not a positive length")
        return value

    def rule(name):
        return to_nm(rules.value(name))

    def um(value):
        return f"{value / NM_PER_UM:g} um"

    # IMPLANT KEYS OF THIS TEMPLATE
    band = template.flag("implant", "hvtp_full_width")
    hvtp_bottom = number("implant", "hvtp_bottom") if band else None
    island_margin = None if band else number("implant", "island_margin")
    # Router's via on a pin, from the kit's technology LEF
    from mixvth.techlef import expand, via_rectangles

    via = template.text("pin_grid", "via")
    tech_lef = expand(template.text("pin_grid", "tech_lef"), f"{where} [pin_grid] tech_lef")
    try:
        rectangles = via_rectangles(tech_lef, via)
    except BuildError as error:
        raise BuildError(f"{where} [pin_grid] via = {via!r}: {error}") from None
    for layer in ("li1", "met1"):
        if layer not in rectangles:
            raise BuildError(f"{where}: VIA {via} of the technology LEF has no {layer} rectangle")

    select = None
    if "select" in template.values:
        select = Select(*(number("select", key) for key in ("nsdm_top", "psdm_bottom", "overhang", "npc_margin")))

    frame = Frame(
        path=where,
        libraries=template.names("row", "libraries"),
        site=template.text("row", "site"),
        site_width=positive("row", "site_width"),
        height=positive("row", "height"),
        rail=positive("row", "rail_width"),
        rail_li=positive("row", "rail_li1_width"),
        grid_x0=number("pin_grid", "x_offset"),
        grid_dx=positive("pin_grid", "x_pitch"),
        grid_y0=number("pin_grid", "y_offset"),
        grid_dy=positive("pin_grid", "y_pitch"),
        tracks=template.count("pin_grid", "tracks"),
        nwell_bottom=number("well", "nwell_bottom"),
        nwell_overhang=number("well", "nwell_overhang"),
        hvtp_band=band,
        hvtp_bottom=hvtp_bottom,
        island_margin=island_margin,
        select=select,
        length=number("device", "length"),
        width_min=number("device", "width_min"),
        n_width_max=number("device", "n_width_max"),
        p_width_max=number("device", "p_width_max"),
        margin=number("device", "diffusion_margin"),
        via=via,
        via_li1=rectangles["li1"],
        via_met1=rectangles["met1"],
        input_crossings=template.count("pin_grid", "input_crossings"),
        output_crossings=template.count("pin_grid", "output_crossings"),
        signal_met1_tracks=template.count("pin_grid", "signal_met1_tracks", least=0),
        tech_lef=tech_lef,
    )

    # CHECKS
    if frame.tracks * frame.grid_dy != frame.height:
        raise BuildError(f"{where}: [row] height {um(frame.height)} is not {frame.tracks} tracks of {um(frame.grid_dy)}")
    if frame.length < rule("poly.1a"):
        raise BuildError(f"{where}: [device] length {um(frame.length)} is under poly.1a ({um(rule('poly.1a'))})")
    for key in ("n_width_max", "p_width_max"):
        if getattr(frame, key) < frame.width_min:
            raise BuildError(f"{where}: [device] {key} {um(getattr(frame, key))} is under width_min")
    nfet_top = frame.n_bottom + frame.n_width_max
    pfet_bottom = frame.p_top - frame.p_width_max
    if nfet_top + rule("difftap.9") > frame.nwell_bottom:
        raise BuildError(
            f"{where}: an nfet of n_width_max reaches {um(nfet_top)}, within difftap.9 "
            f"of the n-well edge at {um(frame.nwell_bottom)}"
        )
    if frame.nwell_bottom + rule("difftap.8") > pfet_bottom:
        raise BuildError(
            f"{where}: a pfet of p_width_max reaches down to {um(pfet_bottom)}, within difftap.8 "
            f"of the n-well edge at {um(frame.nwell_bottom)}"
        )
    if not band:
        for name in ("hvtp.2", "lvtn.2"):
            if 2 * frame.island_margin < rule(name):
                raise BuildError(f"{where}: [implant] island_margin {um(frame.island_margin)} is under half of {name}")

        # Islands of both types sit above each other only where the lowest pfet clears the tallest nfet.
        lowest_pfet = frame.nwell_bottom + rule("difftap.8")
        if lowest_pfet - nfet_top < rule("lvtn.9"):
            raise BuildError(
                f"{where}: the lowest pfet at {um(lowest_pfet)} is within lvtn.9 of the tallest nfet at {um(nfet_top)}"
            )
    return frame
