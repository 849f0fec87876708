import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from mixvth import rules
from mixvth.errors import BuildError
from mixvth.extracted import subckt_ports
from mixvth.files import read_text


class BenchError(BuildError):
    """A bench input is missing or garbled, or the layout has nothing to measure."""


# Magic states resistances in milliohms, per square of a sheet and per contact cut.
MILLIOHMS = 1000

# The ngspice style's nominal variant, which Magic writes as ().
STYLE = "ngspice"
NOMINAL = "()"


@dataclass(frozen=True)
class TieKind:
    name: str
    implant: str
    diffusion: str
    contact: str
    in_nwell: bool


# Magic calls the n-tap diffusion nsd and its licon nsc, and the p-tap psd and psc.
TIE_KINDS = (
    TieKind("nwell", "nsdm", "nsd", "nsc", in_nwell=True),
    TieKind("substrate", "psdm", "psd", "psc", in_nwell=False),
)


@dataclass(frozen=True)
class Tie:
    kind: str
    licons: int
    contact_ohm: float
    sheet_ohm: float

    @property
    def ohm(self):
        # Each licon with the square of tap diffusion under it is one branch.
        return (self.contact_ohm + self.sheet_ohm) / self.licons


# KIT RESISTANCES

@dataclass(frozen=True)
class KitResistance:
    sheet: dict
    contact: dict
    path: Path

    def of(self, kind):
        for table, magic_type, what in ((self.contact, kind.contact, "contact"), (self.sheet, kind.diffusion, "sheet")):
            if magic_type not in table:
                raise BenchError(f"{self.path}: extract section gives no nominal {what} resistance for {magic_type}")
        return self.contact[kind.contact], self.sheet[kind.diffusion]


def _types(word):
    return [name.lstrip("*") for name in word.strip("()").split(",") if name]


def _milliohms(words, number, path):
    try:
        value = float(words[2])
    except (IndexError, ValueError):
        raise BenchError(f"{path}:{number}: {words[0]} line has no resistance: {' '.join(words)}") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{path}:{number}: resistance {words[2]} is not a positive number")
    return value / MILLIOHMS


def kit_resistance(tech_path):
    """Sheet and contact resistances of the nominal ngspice extract style, in ohms."""
    path = Path(tech_path)
    text = read_text(path, "Magic tech file", BenchError)
    sections = rules._magic_sections(rules._magic_lines(text))
    if "extract" not in sections:
        raise BenchError(f"{path}: Magic tech file has no extract section")

    sheet, contact = {}, {}
    style, nominal = None, True
    for number, line in sections["extract"]:
        words = line.split()
        if words[0] == "style":
            # A style line lists the variants it has, and its first lines hold in all of them.
            style, nominal = words[1], True
            continue
        if words[0] == "variants":
            variants = ",".join(words[1:]).split(",")
            nominal = "*" in variants or NOMINAL in variants
            continue
        if style != STYLE or not nominal or words[0] not in ("resist", "contact"):
            continue

        # Types that are not electrical nodes
        if words[2:3] == ["None"]:
            continue

        if words[0] == "resist":
            types, table = _types(words[1].split("/")[0]), sheet
        else:
            types, table = _types(words[1]), contact
        value = _milliohms(words, number, path)
        for name in types:
            if name in table:
                raise BenchError(f"{path}:{number}: {words[0]} resistance of {name} is given twice")
            table[name] = value
    if style is None:
        raise BenchError(f"{path}: extract section has no style")
    return KitResistance(sheet, contact, path)


# LAYOUT

def _top_cell(layout, path, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise BenchError(f"{path}: no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise BenchError(f"{path}: {len(tops)} top cells, so name the one to measure")
    return tops[0]


def read_layout(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: layout not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BenchError(f"{path}: does not read as a layout ({str(error).splitlines()[0]})") from None
    return layout, _top_cell(layout, path, cell)


def _where(region, layout):
    box = region.bbox()
    return f"({box.left * layout.dbu:g}, {box.bottom * layout.dbu:g}) um"


def well_ties(gds, table, kit, cell=None):
    """Licons and resistance of the n-well tie and of the substrate tie of one cell."""
    layout, top = read_layout(gds, cell)

    def region(name):
        shapes = db.Region(top.begin_shapes_rec(layout.layer(*table.layer(name))))
        return shapes.merged()

    tap, licon, nwell = region("tap"), region("licon1"), region("nwell")

    # Taps astride the well edge
    astride = tap - tap.inside(nwell) - tap.outside(nwell)
    if not astride.is_empty():
        raise BenchError(f"{gds}: tap diffusion at {_where(astride, layout)} lies partly in the n-well")

    ties = {}
    for kind in TIE_KINDS:
        taps = tap.inside(nwell) if kind.in_nwell else tap.outside(nwell)
        if taps.is_empty():
            raise BenchError(f"{gds}: no tap diffusion for the {kind.name} tie")

        bare = taps.not_inside(region(kind.implant))
        if not bare.is_empty():
            raise BenchError(f"{gds}: {kind.name} tap at {_where(bare, layout)} is not inside {kind.implant}")

        touching = licon.interacting(taps)
        partial = touching.not_inside(taps)
        if not partial.is_empty():
            raise BenchError(f"{gds}: licon at {_where(partial, layout)} lies partly on the {kind.name} tap")
        count = touching.count()
        if count == 0:
            raise BenchError(f"{gds}: no licon in the {kind.name} tap")

        ties[kind.name] = Tie(kind.name, count, *kit.of(kind))
    return ties


# NETLIST

def layout_labels(gds, table, cell=None):
    layout, top = read_layout(gds, cell)
    labels = set()
    for name, number in table.layers.items():
        if not name.endswith((".label", ".pin")):
            continue
        for shape in top.shapes(layout.layer(*number)).each(db.Shapes.STexts):
            labels.add(shape.text_string)
    return top.name, labels


def same_cell(gds, netlist, table, cell=None):
    """Refuse a netlist whose subckt is not the layout's cell with the layout's ports."""
    name, labels = layout_labels(gds, table, cell)
    ports = subckt_ports(netlist, name, BenchError)
    if set(ports) != labels:
        raise BenchError(
            f"{netlist}: subckt {name} has ports {' '.join(sorted(ports))}, "
            f"and {gds} labels {' '.join(sorted(labels)) or 'none'}"
        )
