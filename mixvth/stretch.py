from dataclasses import dataclass, field

import klayout.db as db

from mixvth.cells import RAILS
from mixvth.errors import BuildError
from mixvth.template import NM_PER_UM

# Layers that the retargeter carries over; a shape on any other layer stops the cell.
TAKEN = (
    "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "nwell", "hvtp", "lvtn",
    "npc", "nsdm", "psdm", "areaid.sc", "prbndry",
)
MARKS = ("li1.label", "li1.pin", "met1.label", "met1.pin", "nwell.label", "nwell.pin", "pwell.label", "pwell.pin")

# Redrawn from the target template or the threshold plan, never stretched
REDRAWN = ("nwell", "hvtp", "lvtn", "areaid.sc", "prbndry", "nwell.label", "nwell.pin", "pwell.label", "pwell.pin")

# Signal wires whose growth a cut costs
CONDUCTORS = ("poly", "li1", "met1", "diff")
CONTACTS = ("licon1", "mcon")


def _um(value):
    return f"{value / NM_PER_UM:.3f}"


# SOURCE

@dataclass
class Source:
    """A flat source cell in nm, by layer name."""

    name: str
    width: int
    height: int
    shapes: dict = field(default_factory=dict)
    texts: dict = field(default_factory=dict)

    def region(self, layer):
        return self.shapes.get(layer, db.Region())


def read_source(layout, cell_name, rules, frame):
    """The cell's shapes on the layers the retargeter takes, refusing any other layer or bevel."""
    cell = layout.cell(cell_name)
    if cell is None:
        raise BuildError(f"the layout has no cell {cell_name}")
    if round(layout.dbu * NM_PER_UM, 9) != 1:
        raise BuildError(f"{cell_name}: database unit {layout.dbu} um is not 1 nm")
    names = {tuple(rules.layer(name)): name for name in TAKEN + MARKS}
    kit_names = {tuple(number): name for name, number in rules.layers.items()}

    source = Source(cell_name, 0, 0)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        number = (info.layer, info.datatype)
        shown = f"{kit_names.get(number, 'unnamed')} ({info.layer}/{info.datatype})"
        shapes = db.Region()
        texts = []
        first = None
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                texts.append(shape.text.transformed(iterator.trans()))
            elif shape.is_box() or shape.is_polygon() or shape.is_path() or shape.is_simple_polygon():
                polygon = shape.polygon.transformed(iterator.trans())
                if not polygon.is_rectilinear():
                    raise BuildError(f"{cell_name}: shape {polygon} on layer {names.get(number, shown)} is not Manhattan")
                shapes.insert(polygon)
                first = first or polygon
            iterator.next()
        if shapes.is_empty() and not texts:
            continue
        name = names.get(number)
        if name is None:
            first = first or texts[0]
            raise BuildError(
                f"{cell_name}: {first} on layer {shown} is on no layer that the retargeter takes ("
                + " ".join(TAKEN + MARKS) + ")"
            )
        if not shapes.is_empty():
            source.shapes[name] = shapes
        if texts:
            source.texts[name] = texts

    boundary = source.region("prbndry").bbox()
    if boundary.empty():
        raise BuildError(f"{cell_name}: has no prbndry")
    if boundary.left != 0 or boundary.bottom != 0 or boundary.height() != frame.height:
        raise BuildError(
            f"{cell_name}: prbndry {boundary} is not a box from the origin {_um(frame.height)} um high, "
            f"as rows of {frame.path.name} are"
        )
    if boundary.width() % frame.site_width:
        raise BuildError(f"{cell_name}: width {_um(boundary.width())} um is not a whole number of {frame.site} sites")
    source.width, source.height = boundary.width(), boundary.height()
    return source


# BOUNDS

@dataclass(frozen=True)
class Bound:
    """Least or greatest move of a point of the source, in nm, with the rule that sets it."""

    y: int
    least: int | None
    most: int | None
    rule: str


def device_bounds(source, target, values):
    """Moves that the n-well edge of the target allows each diffusion and tap."""
    nwell = source.region("nwell")
    edge = target.nwell_bottom
    kinds = (
        ("diff", True, values.nwell_pdiff, "difftap.8", "p diffusion"),
        ("tap", True, values.nwell_ntap, "difftap.10", "n-well tap"),
        ("diff", False, values.nwell_ndiff, "difftap.9", "n diffusion"),
        ("tap", False, values.nwell_ptap, "difftap.11", "substrate tap"),
    )
    bounds = []
    for layer, inside, rule, name, what in kinds:
        region = source.region(layer) & nwell if inside else source.region(layer) - nwell
        for polygon in region.merged().each():
            box = polygon.bbox()
            where = f"{name}, the {what} at y {_um(box.bottom)} to {_um(box.top)} um"
            if inside:
                bounds.append(Bound(box.bottom, edge + rule - box.bottom, None, where))
            else:
                bounds.append(Bound(box.top, None, edge - rule - box.top, where))
    return bounds


def select_bounds(source_frame, target_frame):
    """The select band edges of the source row, held to where the target row puts them."""
    if source_frame.select is None or target_frame.select is None:
        return []
    bounds = []
    for key, layer in (("nsdm_top", "nsdm"), ("psdm_bottom", "psdm")):
        source, target = getattr(source_frame.select, key), getattr(target_frame.select, key)
        where = f"the {layer} band edge at y {_um(target)} um of {target_frame.path.name}"
        bounds.append(Bound(source, target - source, target - source, where))
    return bounds


def island_bounds(gates, source, target, enclosures):
    """Moves that keep each implant island half the implant spacing inside the top and bottom edges.

    gates maps an implant layer to the source gate boxes that it will cover.
    """
    bounds = []
    margin = target.island_margin
    for implant, boxes in gates.items():
        enclosure, enclosure_rule, spacing_rule = enclosures[implant]
        for box in boxes:
            where = f"{enclosure_rule} and half of {spacing_rule}, the {implant} island of the gate at y {_um(box.bottom)} um"
            bounds.append(Bound(box.top, None, target.height - margin - enclosure - box.top, where))
            bounds.append(Bound(box.bottom, margin + enclosure - box.bottom, None, where))
    return bounds


def pin_points(source, target):
    """Heights of the signal labels, which must stay on the track grid."""
    points = []
    for layer in ("li1.label", "met1.label"):
        for text in source.texts.get(layer, []):
            if text.string in RAILS.values():
                continue
            y = text.trans.disp.y
            if (y - target.grid_y0) % target.grid_dy:
                raise BuildError(f"{source.name}: pin {text.string} at y {_um(y)} um is off the {_um(target.grid_dy)} um track grid")
            points.append(y)
    return points


# CUTS

@dataclass(frozen=True)
class Cut:
    """Every point above y moves up by move."""

    y: int
    move: int


def shift(cuts, y):
    return y + sum(cut.move for cut in cuts if y > cut.y)


class Lines:
    """Legal cut heights of a source and what each one stretches."""

    def __init__(self, source, rail_li, values, supplies):
        self.source = source
        self.low = low = rail_li // 2
        high = source.height - rail_li // 2

        # A cut may not cross a gate, contact or via, nor either li1 rail.
        gates = source.region("poly") & source.region("diff")
        barriers = [(-rail_li // 2, low), (high, source.height + rail_li // 2)]
        for region in [gates] + [source.region(layer) for layer in CONTACTS]:
            barriers += [(polygon.bbox().bottom, polygon.bbox().top) for polygon in region.merged().each()]

        heights = {low}
        for region in source.shapes.values():
            for polygon in region.each():
                heights.update((polygon.bbox().bottom, polygon.bbox().top))
        self.legal = sorted(
            y for y in heights
            if low <= y < high and not any(bottom <= y < top for bottom, top in barriers)
        )

        # Signal wire width that each legal cut crosses
        signal = {}
        for layer in CONDUCTORS:
            region = source.region(layer)
            if layer == "diff":
                region = region - source.region("poly")
            signal[layer] = region - supplies.get(layer, db.Region())
        self.cost = {}
        for y in self.legal:
            line = db.Region(db.Box(-10**7, y, 10**7, y + 1))
            self.cost[y] = sum((region & line).area() for region in signal.values())

    def best(self, low, high):
        """The cheapest legal cut in [low, high), lowest first on a tie, or None."""
        found = [y for y in self.legal if low <= y < high]
        return min(found, key=lambda y: (self.cost[y], y)) if found else None


def plan_cuts(source, target, bounds, pins, lines, quantum):
    """Cuts whose moves, in whole quanta, put every bounded point within its bounds at least cost.

    The move of a point is a step function of its height, so a dynamic programme
    over the bounded heights in order finds it: the state is the move reached so far.
    """
    total = target.height - source.height
    if total < 0 or total % quantum:
        raise BuildError(
            f"{source.name}: the target height {_um(target.height)} um less the source's {_um(source.height)} um "
            f"is not a whole number of {_um(quantum)} um track moves"
        )
    steps = total // quantum

    points = {}
    for bound in bounds:
        low, high = points.get(bound.y, ((0, "the bottom rail"), (steps, "the top rail")))
        if bound.least is not None:
            least = max(0, -(-bound.least // quantum))
            if least > low[0]:
                low = (least, bound.rule)
        if bound.most is not None:
            most = bound.most // quantum
            if most < high[0]:
                high = (most, bound.rule)
        points[bound.y] = (low, high)
    for y in pins:
        points.setdefault(y, ((0, "the bottom rail"), (steps, "the top rail")))
    if not points:
        points[lines.low] = ((0, "the bottom rail"), (steps, "the top rail"))
    for y, (low, high) in sorted(points.items()):
        if low[0] > high[0]:
            raise BuildError(
                f"{source.name}: no move of the point at y {_um(y)} um meets both {low[1]} "
                f"(at least {_um(low[0] * quantum)} um) and {high[1]} (at most {_um(high[0] * quantum)} um)"
            )

    # FORWARD PASS
    # best[level] = (cost, cuts) of the cheapest plan that reaches the point at that level
    heights = sorted(points)
    best = {0: (0, ())}
    floor = (0, "the bottom rail")
    barred_from = None
    previous = None
    for y in heights + [None]:
        low, high = ((steps, "the top rail"), (steps, "the top rail")) if y is None else points[y]
        band_low = lines.low if previous is None else previous
        band_high = lines.source.height if y is None else y
        cut = lines.best(band_low, band_high)
        if cut is None:
            barred_from = band_low if barred_from is None else barred_from
        else:
            barred_from = None
        reached = {}
        for level in range(low[0], high[0] + 1):
            options = []
            for before, (cost, cuts) in best.items():
                if before == level:
                    options.append((cost, cuts))
                elif before < level and cut is not None:
                    moved = (level - before) * quantum
                    options.append((cost + lines.cost[cut] * (level - before), cuts + (Cut(cut, moved),)))
            if options:
                reached[level] = min(options, key=lambda option: (option[0], [c.y for c in option[1]]))
        if not reached and floor[0] > high[0]:
            raise BuildError(
                f"{source.name}: {floor[1]} needs a move of at least {_um(floor[0] * quantum)} um, "
                f"and {high[1]} allows at most {_um(high[0] * quantum)} um"
            )
        if not reached:
            raise BuildError(
                f"{source.name}: band {_um(barred_from)} to {_um(band_high)} um has no legal cut (each line crosses a gate, "
                f"contact, via or rail), and {low[1]} needs a move of {_um(low[0] * quantum)} um "
                f"where the points below it move {_um(max(best) * quantum)} um at most"
            )
        if y is not None and low[0] > floor[0]:
            floor = low
        best = reached
        previous = y
    cost, cuts = best[steps]
    return list(cuts)


# STRETCH

def _moved_polygon(polygon, cuts):
    hull = [db.Point(point.x, shift(cuts, point.y)) for point in polygon.each_point_hull()]
    moved = db.Polygon(hull, True)
    for hole in range(polygon.holes()):
        moved.insert_hole([db.Point(point.x, shift(cuts, point.y)) for point in polygon.each_point_hole(hole)], True)
    return moved


def apply(source, cuts, rails):
    """The source with every point above each cut moved up, less the redrawn layers and the met1 rails."""
    shapes = {}
    for layer, region in source.shapes.items():
        if layer in REDRAWN:
            continue
        if layer in ("met1", "met1.pin"):
            region = region - rails
        moved = db.Region()
        for polygon in region.each():
            moved.insert(_moved_polygon(polygon, cuts))
        shapes[layer] = moved
    texts = {}
    for layer, items in source.texts.items():
        if layer in REDRAWN:
            continue
        kept = []
        for text in items:
            position = text.trans.disp
            if layer == "met1.label" and text.string in RAILS.values():
                continue
            kept.append(db.Text(text.string, db.Trans(db.Vector(position.x, shift(cuts, position.y)))))
        texts[layer] = kept
    return shapes, texts


def source_rails(source, rail):
    """The met1 rail boxes of a row cell, which the target redraws at its own height."""
    half = rail // 2
    return db.Region([db.Box(0, -half, source.width, half), db.Box(0, source.height - half, source.width, source.height + half)])
