import math
from dataclasses import dataclass, field
from functools import reduce
from pathlib import Path

import klayout.db as db

from mixvth import cells as cell_table
from mixvth import rules as rule_table
from mixvth import sticks as stick_file
from mixvth import template as template_file
from mixvth.compact import ConstraintGraph
from mixvth.errors import BuildError
from mixvth.template import to_nm

ROOT = Path(__file__).resolve().parent.parent
ORIGIN = "origin"
RIGHT = "right"
ALIGN_ATTEMPTS = 12


# SHAPES

@dataclass
class Shape:
    layer: str
    net: str
    y0: int
    y1: int
    left: str
    x0: int
    right: str
    x1: int
    kind: str = ""
    group: str = ""
    runs: frozenset = frozenset()

    @property
    def anchored(self):
        return self.left == self.right


def variable(slot):
    return f"s{slot:g}"


def slot_of(name):
    return float(name[1:])


# RULES IN NANOMETRES

class Numbers:
    """Rule and template values in integer nanometres, named as the generator uses them."""

    def __init__(self, rules, template):
        value = lambda name: to_nm(rules.value(name))
        self.rules = rules
        self.height = template.nm("row", "height")
        self.site = template.nm("row", "site_width")
        self.rail = template.nm("row", "rail_width")
        self.rail_li = template.nm("row", "rail_li1_width")
        self.grid_x0 = template.nm("pin_grid", "x_offset")
        self.grid_dx = template.nm("pin_grid", "x_pitch")
        self.grid_y0 = template.nm("pin_grid", "y_offset")
        self.grid_dy = template.nm("pin_grid", "y_pitch")
        self.tracks = int(template.um("pin_grid", "tracks"))
        self.nwell_bottom = template.nm("well", "nwell_bottom")
        self.nwell_overhang = template.nm("well", "nwell_overhang")
        self.hvtp_band = template.um("implant", "hvtp_full_width") is True
        self.hvtp_bottom = template.nm("implant", "hvtp_bottom") if self.hvtp_band else None
        self.nsdm_top = template.nm("implant", "nsdm_top")
        self.psdm_bottom = template.nm("implant", "psdm_bottom")
        self.select_overhang = template.nm("implant", "select_overhang")
        self.npc_margin = template.nm("implant", "npc_margin")
        self.length = template.nm("device", "length")
        if self.length < value("poly.1a"):
            raise BuildError(f"{template.path}: device length is under poly.1a")
        self.width_min = template.nm("device", "width_min")
        self.n_width_max = template.nm("device", "n_width_max")
        self.p_width_max = template.nm("device", "p_width_max")
        self.margin = template.nm("device", "diffusion_margin")

        self.poly_width = value("poly.1a")
        self.poly_space = value("poly.2")
        self.poly_diff = value("poly.4")
        self.overhang = value("poly.7")
        self.endcap = value("poly.8")
        self.diff_space = value("difftap.3")
        self.nwell_pdiff = value("difftap.8")
        self.nwell_ndiff = value("difftap.9")
        self.nwell_ntap = value("difftap.10")
        self.nwell_ptap = value("difftap.11")
        self.contact = value("licon.1")
        self.contact_space = value("licon.2")
        self.contact_npc = value("licon.4")
        self.diff_enclosure = value("licon.5a")
        self.diff_enclosure_one = value("licon.5c")
        self.tap_enclosure_one = value("licon.7")
        self.poly_enclosure = value("licon.8")
        self.poly_enclosure_one = value("licon.8a")
        self.contact_pdiff = value("licon.9+psdm.5a")
        self.contact_gate = value("licon.11")
        self.contact_ndiff = value("licon.14")
        self.li_width = value("li.1")
        self.li_space = value("li.3")
        self.li_enclosure_one = value("li.5")
        self.mcon = value("mcon.1")
        self.mcon_space = value("mcon.2")
        self.met1_width = value("met1.1")
        self.met1_space = value("met1.2")
        self.met1_enclosure = value("met1.4")
        self.met1_enclosure_one = value("met1.5")
        self.npc_space = value("npc.2")

        # The coarsest grid on which every length rule lies; the kit's is 5 nm.
        lengths = [to_nm(rule.value) for rule in rules.rules.values() if rule.unit == "um" and rule.value > 0]
        self.grid = reduce(math.gcd, lengths)

        # Same-layer spacing, which also sets each layer's margin from the side edges
        self.spacing = {
            "diff": (self.diff_space, "difftap.3"),
            "poly": (self.poly_space, "poly.2"),
            "licon1": (self.contact_space, "licon.2"),
            "li1": (self.li_space, "li.3"),
            "mcon": (self.mcon_space, "mcon.2"),
            "met1": (self.met1_space, "met1.2"),
            "npc": (self.npc_space, "npc.2"),
        }

        self.n_bottom = self.margin
        self.p_top = self.height - self.margin
        half = self.contact // 2
        row_step = self.contact + self.contact_space
        first_n = max(self.n_bottom + self.diff_enclosure, self.rail_li // 2 + self.li_space + self.li_enclosure_one)
        last_p = min(self.p_top - self.diff_enclosure, self.height - self.rail_li // 2 - self.li_space - self.li_enclosure_one)
        self.levels = {
            "gnd": 0,
            "pwr": self.height,
            "n0": first_n + half,
            "n1": first_n + half + row_step,
            "p2": last_p - half,
            "p1": last_p - half - row_step,
            "p0": last_p - half - 2 * row_step,
            "mid": self.n_bottom + self.n_width_max + self.contact_ndiff + half,
            "low": self.n_bottom + self.width_min + self.contact_ndiff + half,
            "high": self.p_top - self.width_min - self.contact_pdiff - half,
        }
        # Via levels put met1 around an mcon just met1.2 clear of the rails. A wire at
        # between touches a wire at mid, so that the two never leave a notch, and passes
        # low and high gate contacts.
        via_reach = self.rail // 2 + self.met1_space + half + self.met1_enclosure_one
        self.levels["via_n"] = via_reach
        self.levels["via_p"] = self.height - via_reach
        self.levels["between"] = self.levels["mid"] + self.li_width
        if not (
            self.levels["low"] + half + self.li_space <= self.levels["between"] - self.li_width // 2
            and self.levels["between"] + self.li_width // 2 + self.li_space <= self.levels["high"] - half
        ):
            raise BuildError(f"{template.path}: no li1 wire fits between low and high gate contacts (li.3)")
        for track in range(self.tracks):
            self.levels[f"t{track}"] = self.grid_y0 + track * self.grid_dy
        if self.levels["mid"] + half + self.contact_pdiff > self.p_top - self.p_width_max:
            raise BuildError(
                f"{template.path}: n_width_max and p_width_max leave no gate contact band "
                "(licon.14, licon.9+psdm.5a)"
            )
        if self.nwell_bottom - self.nwell_ndiff < self.n_bottom + self.n_width_max:
            raise BuildError(f"{template.path}: n_width_max crosses the n-well edge (difftap.9)")
        if self.nwell_bottom + self.nwell_pdiff > self.p_top - self.p_width_max:
            raise BuildError(f"{template.path}: p_width_max crosses the n-well edge (difftap.8)")

    def separation(self, a, b):
        """Least distance between two shapes, and its rule, or None where no rule binds them."""
        pair = {a.layer, b.layer}
        if a.layer == b.layer:
            if a.group and a.group == b.group:
                return None
            if a.layer == "diff" and a.runs & b.runs:
                return None
            return self.spacing.get(a.layer)
        if pair == {"poly", "diff"}:
            poly, diff = (a, b) if a.layer == "poly" else (b, a)
            if poly.kind == "gate" and poly.runs & diff.runs:
                return None
            return self.poly_diff, "poly.4"
        if pair == {"licon1", "poly"}:
            contact = a if a.layer == "licon1" else b
            return (self.contact_gate, "licon.11") if contact.kind == "contact" else None
        if pair == {"licon1", "diff"}:
            contact, diff = (a, b) if a.layer == "licon1" else (b, a)
            if contact.kind != "polycontact":
                return None
            if diff.kind == "pdiff":
                return self.contact_pdiff, "licon.9+psdm.5a"
            return self.contact_ndiff, "licon.14"
        if pair == {"npc", "licon1"}:
            contact = a if a.layer == "licon1" else b
            return (self.contact_npc, "licon.4") if contact.kind == "contact" else None
        return None

    def edge_margin(self, shape):
        """Implant edge policy for every layer: half the layer's spacing from each side edge."""
        return self.spacing[shape.layer][0] // 2


# STICK TO SHAPES

@dataclass
class Drawing:
    name: str
    numbers: Numbers
    shapes: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    steps: list = field(default_factory=list)
    mid_band: bool = False

    def anchored(self, layer, net, slot, x0, x1, y0, y1, **extra):
        name = variable(slot)
        self.shapes.append(Shape(layer, net, y0, y1, name, x0, name, x1, **extra))

    def stretch(self, layer, net, left_slot, x0, right_slot, x1, y0, y1, **extra):
        if right_slot < left_slot:
            raise BuildError(f"{self.name}: {layer} of {net} runs from slot {left_slot:g} back to {right_slot:g}")
        self.shapes.append(
            Shape(layer, net, y0, y1, variable(left_slot), x0, variable(right_slot), x1, **extra)
        )


def _runs(stick):
    """Diffusion runs of each row: lists of slots joined by devices."""
    runs = {}
    for row in ("n", "p"):
        current = None
        for slot in range(stick.slots):
            if slot % 2 == 0:
                if stick.diffusion(row, slot) is None:
                    current = None
                    continue
                if current is None or stick.device(row, slot - 1) is None:
                    current = (row, slot)
                runs[(row, slot)] = current
            elif stick.device(row, slot) is not None:
                left = stick.diffusion(row, slot - 1)
                right = stick.diffusion(row, slot + 1)
                if left is None or right is None:
                    raise BuildError(f"{stick.path}: {row} slot {slot}: a gate needs diffusion on both sides")
                runs[(row, slot)] = current
    return runs


def _contact_rows(numbers, stick, item):
    widths = [
        device.width
        for device in (stick.device(item.row, item.slot - 1), stick.device(item.row, item.slot + 1))
        if device is not None
    ]
    width = to_nm(min(widths))
    names = item.rows or (("n0", "n1") if item.row == "n" else ("p0", "p1", "p2"))
    half = numbers.contact // 2
    fitting = []
    for name in names:
        y = numbers.levels[name]
        if item.row == "n":
            fits = y + half + numbers.diff_enclosure <= numbers.n_bottom + width
        else:
            fits = y - half - numbers.diff_enclosure >= numbers.p_top - width
        if fits:
            fitting.append(y)
        elif item.rows:
            raise BuildError(f"{stick.path}: {item.row} slot {item.slot}: row {name} is outside W {min(widths)}")
    if not fitting:
        raise BuildError(f"{stick.path}: {item.row} slot {item.slot}: no contact fits W {min(widths)}")
    return width, sorted(fitting)


def draw_stick(name, stick, numbers, cell_nets):
    drawing = Drawing(name, numbers)
    runs = _runs(stick)
    half = numbers.contact // 2
    diff_half = half + numbers.diff_enclosure_one

    for device in stick.devices:
        if device.width < numbers.width_min / 1000 - 1e-9:
            raise BuildError(f"{stick.path}: {device.row} slot {device.slot}: W {device.width} is under width_min")
        limit = numbers.n_width_max if device.row == "n" else numbers.p_width_max
        if to_nm(device.width) > limit:
            raise BuildError(f"{stick.path}: {device.row} slot {device.slot}: W {device.width} does not fit the row")

    # DIFFUSION
    for device in stick.devices:
        width = to_nm(device.width)
        y0, y1 = _row_span(numbers, device.row, width)
        run = frozenset([runs[(device.row, device.slot)]])
        kind = f"{device.row}diff"
        drawing.stretch("diff", "", device.slot - 1, 0, device.slot, 0, y0, y1, kind=kind, runs=run)
        drawing.stretch("diff", "", device.slot, 0, device.slot + 1, 0, y0, y1, kind=kind, runs=run)

    # STEPS
    # Where devices of unequal W share a column, the wider one's diffusion starts at the
    # column centre, so its gate keeps poly.7 from there and the narrow gate keeps poly.4.
    for item in stick.diffusions:
        pair = [stick.device(item.row, item.slot + side) for side in (-1, 1)]
        if None in pair or pair[0].width == pair[1].width:
            continue
        if not item.contacted:
            raise BuildError(f"{stick.path}: {item.row} slot {item.slot}: unequal W across a diffusion with no contact")
        narrow, wide = sorted(pair, key=lambda device: device.width)
        drawing.steps.append((item.slot, narrow.slot, wide.slot))

    for item in stick.diffusions:
        run = frozenset([runs[(item.row, item.slot)]])
        kind = f"{item.row}diff"
        if not item.contacted:
            continue
        width, rows = _contact_rows(numbers, stick, item)
        y0, y1 = _row_span(numbers, item.row, width)
        drawing.anchored("diff", item.net, item.slot, -diff_half, diff_half, y0, y1, kind=kind, runs=run)
        for y in rows:
            drawing.anchored("licon1", item.net, item.slot, -half, half, y - half, y + half, kind="contact")

        # li1 strip with a wide cap over the contact nearest the gate band
        enclosure = numbers.li_enclosure_one
        low, high = rows[0] - half, rows[-1] + half
        cap = (rows[-1] - half, rows[-1] + half) if item.row == "n" else (rows[0] - half, rows[0] + half)
        if item.row == "n":
            bottom = 0 if item.net == stick_file.RAILS["n"] else low - enclosure
            strip = (bottom, high)
        else:
            top = numbers.height if item.net == stick_file.RAILS["p"] else high + enclosure
            strip = (low, top)
        drawing.anchored("li1", item.net, item.slot, -half, half, *strip)
        drawing.anchored("li1", item.net, item.slot, -half - enclosure, half + enclosure, *cap)

    # GATES
    _draw_gates(drawing, stick, runs)

    # WIRES
    for layer, lines in stick.wires.items():
        for net, points in lines:
            _draw_wire(drawing, layer, net, points)

    # PINS
    # A pin is a grid crossing inside the li1 that is anchored at the pin's slot.
    for net, point in stick.pins.items():
        if net not in cell_nets:
            raise BuildError(f"{stick.path}: pin {net} is not a port of {name}")
        host = variable(point.slot)
        y = numbers.levels[point.level]
        covering = [
            shape for shape in drawing.shapes
            if shape.layer == "li1" and shape.net == net and shape.anchored and shape.left == host
            and shape.y0 <= y <= shape.y1
        ]
        if not covering:
            raise BuildError(f"{stick.path}: pin {net} at {point.slot:g}:{point.level} is on no li1 of {net}")
        reach = (min(shape.x0 for shape in covering), max(shape.x1 for shape in covering))
        drawing.pins[net] = (host, y, reach)
    for net in cell_nets:
        if net not in drawing.pins:
            raise BuildError(f"{stick.path}: port {net} has no [pin] entry")
    return drawing


def _row_span(numbers, row, width):
    if row == "n":
        return numbers.n_bottom, numbers.n_bottom + width
    return numbers.p_top - width, numbers.p_top


def _draw_gates(drawing, stick, runs):
    numbers = drawing.numbers
    half = numbers.contact // 2
    poly_half = numbers.poly_width // 2
    contacts = {(contact.slot, contact.part): contact for contact in stick.contacts}
    gate_half = numbers.length // 2

    for slot in range(1, stick.slots, 2):
        n_device = stick.device("n", slot)
        p_device = stick.device("p", slot)
        if n_device is None and p_device is None:
            if any(key[0] == slot for key in contacts):
                raise BuildError(f"{stick.path}: contact {slot} names a slot with no gate")
            continue
        joined = n_device and p_device and n_device.gate == p_device.gate
        parts = [("", n_device, p_device)] if joined else []
        if not joined:
            if n_device:
                parts.append(("n" if p_device else "", n_device, None))
            if p_device:
                parts.append(("p" if n_device else "", None, p_device))

        for part, n_part, p_part in parts:
            contact = contacts.pop((slot, part), None)
            label = f"{slot}.{part}" if part else f"{slot}"
            if contact is None:
                raise BuildError(f"{stick.path}: gate {label} has no [contact] entry")
            net = (n_part or p_part).gate
            group = f"gate {label}"
            device_runs = frozenset(
                runs[(device.row, slot)] for device in (n_part, p_part) if device is not None
            )
            y = numbers.levels[contact.level]
            reach = half + numbers.poly_enclosure_one if contact.contacted else poly_half
            bottom = numbers.n_bottom - numbers.endcap if n_part else y - reach
            top = numbers.p_top + numbers.endcap if p_part else y + reach
            if n_part:
                top = max(top, numbers.n_bottom + to_nm(n_part.width) + numbers.endcap)
            if p_part:
                bottom = min(bottom, numbers.p_top - to_nm(p_part.width) - numbers.endcap)
            drawing.anchored(
                "poly", net, slot, -gate_half, gate_half, bottom, top, kind="gate", group=group, runs=device_runs
            )
            if contact.contacted:
                _draw_gate_contact(drawing, contact, net, group)
    if contacts:
        key = next(iter(contacts))
        raise BuildError(f"{stick.path}: contact {key[0]} names no gate")


def _draw_gate_contact(drawing, contact, net, group):
    numbers = drawing.numbers
    half = numbers.contact // 2
    y = numbers.levels[contact.level]
    pad_x = half + numbers.poly_enclosure
    pad_y = half + numbers.poly_enclosure_one
    at = contact.at

    drawing.anchored("licon1", net, at, -half, half, y - half, y + half, kind="polycontact")
    drawing.anchored("poly", net, at, -pad_x, pad_x, y - pad_y, y + pad_y, kind="pad", group=group)
    if at != contact.slot:
        edge = numbers.poly_width // 2
        if at < contact.slot:
            drawing.stretch("poly", net, at, -pad_x, contact.slot, edge, y - pad_y, y + pad_y, kind="strap", group=group)
        else:
            drawing.stretch("poly", net, contact.slot, -edge, at, pad_x, y - pad_y, y + pad_y, kind="strap", group=group)

    enclosure = numbers.li_enclosure_one
    if contact.vertical:
        drawing.anchored("li1", net, at, -half, half, y - half - enclosure, y + half + enclosure)
    else:
        drawing.anchored("li1", net, at, -half - enclosure, half + enclosure, y - half, y + half)

    if contact.level == "mid":
        drawing.mid_band = True
    else:
        margin = half + numbers.npc_margin
        band = (numbers.levels["mid"] - margin, numbers.levels["mid"] + margin)
        y0, y1 = min(y - margin, band[0]), max(y + margin, band[1])
        drawing.anchored("npc", "npc", at, -margin, margin, y0, y1, kind="patch")


def _draw_wire(drawing, layer, net, points):
    numbers = drawing.numbers
    if layer == "poly":
        half_width, end = numbers.poly_width // 2, numbers.poly_width // 2
    elif layer == "li1":
        half_width, end = numbers.li_width // 2, numbers.li_width // 2
    else:
        half_width = numbers.mcon // 2 + numbers.met1_enclosure
        end = numbers.mcon // 2 + numbers.met1_enclosure_one

    # A segment reaches past a polyline end by the end enclosure, and past a corner by half its width.
    last = len(points) - 1
    for index, (first, second) in enumerate(zip(points, points[1:])):
        y0 = numbers.levels[first.level]
        y1 = numbers.levels[second.level]
        reach_first = end if index == 0 else half_width
        reach_second = end if index + 1 == last else half_width
        if first.slot == second.slot:
            (low, low_reach), (high, high_reach) = sorted(((y0, reach_first), (y1, reach_second)))
            drawing.anchored(layer, net, first.slot, -half_width, half_width, low - low_reach, high + high_reach, kind="wire")
        else:
            (left, left_reach), (right, right_reach) = sorted(((first.slot, reach_first), (second.slot, reach_second)))
            drawing.stretch(layer, net, left, -left_reach, right, right_reach, y0 - half_width, y0 + half_width, kind="wire")

    if layer == "met1":
        half = numbers.mcon // 2
        for point in points:
            if not point.via:
                continue
            y = numbers.levels[point.level]
            drawing.anchored("mcon", net, point.slot, -half, half, y - half, y + half)
            drawing.anchored("li1", net, point.slot, -half, half, y - half, y + half)


# CONSTRAINTS

def _y_gap(a, b):
    return max(a.y0 - b.y1, b.y0 - a.y1)


def build_constraints(drawing, stick_path):
    numbers = drawing.numbers
    graph = ConstraintGraph(origin=ORIGIN)
    names = sorted({shape.left for shape in drawing.shapes} | {shape.right for shape in drawing.shapes}, key=slot_of)
    order = {name: index for index, name in enumerate(names)}
    for left, right in zip(names, names[1:]):
        graph.at_least(left, right, 0, f"slot order {left} {right}")
    graph.variable(RIGHT)

    for shape in drawing.shapes:
        margin = numbers.edge_margin(shape)
        graph.at_least(ORIGIN, shape.left, margin - shape.x0, f"edge margin of {shape.layer}")
        graph.at_least(shape.right, RIGHT, shape.x1 + margin, f"edge margin of {shape.layer}")

    for column, narrow, wide in drawing.steps:
        near = numbers.poly_width // 2 + numbers.poly_diff
        far = numbers.poly_width // 2 + numbers.overhang
        for gate, distance, rule in ((narrow, near, "poly.4"), (wide, far, "poly.7")):
            left, right = sorted((column, gate))
            graph.at_least(variable(left), variable(right), distance, f"{rule} at the step of slot {column}")

    # Rails run the full width, so a shape too close to one can't be mended in x.
    rail_halves = {"met1": numbers.rail // 2, "li1": numbers.rail_li // 2, "mcon": numbers.mcon // 2}
    for shape in drawing.shapes:
        if shape.layer not in rail_halves:
            continue
        half, space = rail_halves[shape.layer], numbers.spacing[shape.layer][0]
        for rail_y, rail_net in ((0, "VGND"), (numbers.height, "VPWR")):
            gap = max(shape.y0 - (rail_y + half), (rail_y - half) - shape.y1)
            if gap < space and not (shape.net == rail_net and gap <= 0 and shape.layer != "mcon"):
                raise BuildError(
                    f"{stick_path}: {shape.layer} of {shape.net or shape.kind} at {shape.left} "
                    f"is {gap / 1000:.3f} um from the {rail_net} rail"
                )

    shapes = drawing.shapes
    for index, a in enumerate(shapes):
        for b in shapes[index + 1:]:
            found = numbers.separation(a, b)
            if found is None:
                continue
            distance, rule = found
            gap = _y_gap(a, b)
            if gap >= distance:
                continue
            # Pieces of one net whose places are fixed to each other may be bridged by a
            # third piece, which a pairwise test can't see; signoff's DRC judges those.
            same_net = a.layer == b.layer and a.net and a.net == b.net
            joined = same_net and gap <= 0
            first, second = (a, b) if order[a.left] <= order[b.left] else (b, a)
            if order[first.right] < order[second.left]:
                graph.at_least(
                    first.right, second.left, distance + first.x1 - second.x0,
                    f"{rule} between {first.layer} {first.net or first.kind} and {second.layer} {second.net or second.kind}",
                )
                continue
            if order[first.right] == order[second.left] and first.anchored and second.anchored:
                x_gap = max(second.x0 - first.x1, first.x0 - second.x1)
            elif order[first.right] == order[second.left]:
                x_gap = second.x0 - first.x1
            else:
                x_gap = -1
            if x_gap >= distance or joined or (same_net and x_gap < 0):
                continue
            raise BuildError(
                f"{stick_path}: {rule}: {first.layer} of {first.net or first.kind} at {first.left} "
                f"and {second.layer} of {second.net or second.kind} at {second.left} overlap in both axes"
            )
    return graph


def _crossing(position, numbers, host, reach):
    """The first pin grid x within the li1 anchored at the host, or None."""
    low = position[host] + reach[0]
    high = position[host] + reach[1]
    x = numbers.grid_x0 + math.ceil((low - numbers.grid_x0) / numbers.grid_dx) * numbers.grid_dx
    return x if x <= high else None


def solve(drawing, stick_path):
    numbers = drawing.numbers
    graph = build_constraints(drawing, stick_path)
    for attempt in range(ALIGN_ATTEMPTS):
        try:
            position = graph.solve()
        except BuildError as error:
            raise BuildError(f"{stick_path}: {error}") from None
        missing = [
            (position[host] + reach[0], host, reach)
            for host, _, reach in drawing.pins.values()
            if _crossing(position, numbers, host, reach) is None
        ]
        if not missing:
            break

        # Push the leftmost pin that misses to the next grid line, then solve again.
        low, host, reach = min(missing)
        target = numbers.grid_x0 + math.ceil((low - numbers.grid_x0) / numbers.grid_dx) * numbers.grid_dx
        graph.at_least(ORIGIN, host, target - reach[1], f"pin grid at {host}")
    else:
        raise BuildError(f"{stick_path}: pins are off the li1 grid after {ALIGN_ATTEMPTS} attempts")
    width = math.ceil(position[RIGHT] / numbers.site) * numbers.site
    return position, width


# GDS

class Writer:
    def __init__(self, rules, name):
        self.rules = rules
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.indices = {}

    def index(self, name):
        if name not in self.indices:
            layer, datatype = self.rules.layer(name)
            self.indices[name] = self.layout.layer(layer, datatype)
        return self.indices[name]

    def box(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.index(name)).insert(db.Box(int(x0), int(y0), int(x1), int(y1)))

    def text(self, name, label, x, y):
        self.cell.shapes(self.index(name)).insert(db.Text(label, db.Trans(db.Vector(int(x), int(y)))))

    def merge(self):
        for index in self.indices.values():
            region = db.Region(self.cell.shapes(index))
            if region.is_empty():
                continue
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region.merged())


def draw_frame(writer, numbers, width, poly_contacts, select=True):
    """Rails, wells, implants, marker and boundary, as every row cell carries them."""
    height = numbers.height
    rail_half = numbers.rail // 2
    li_half = numbers.rail_li // 2
    mcon_half = numbers.mcon // 2
    overhang = numbers.nwell_overhang

    for y in (0, height):
        writer.box("met1", 0, y - rail_half, width, y + rail_half)
        writer.box("li1", 0, y - li_half, width, y + li_half)
        for x in range(numbers.grid_x0, width, numbers.grid_dx):
            writer.box("mcon", x - mcon_half, y - mcon_half, x + mcon_half, y + mcon_half)
    writer.box("nwell", -overhang, numbers.nwell_bottom, width + overhang, height + overhang)
    if numbers.hvtp_band:
        writer.box("hvtp", 0, numbers.hvtp_bottom, width, height)
    if select:
        writer.box("nsdm", 0, -numbers.select_overhang, width, numbers.nsdm_top)
        writer.box("psdm", 0, numbers.psdm_bottom, width, height + numbers.select_overhang)
    if poly_contacts:
        margin = numbers.contact // 2 + numbers.npc_margin
        mid = numbers.levels["mid"]
        writer.box("npc", 0, mid - margin, width, mid + margin)
    writer.box("areaid.sc", 0, 0, width, height)
    writer.box("prbndry", 0, 0, width, height)


def draw_power_labels(writer, numbers, width, ports):
    rail_half = numbers.rail // 2
    x = numbers.grid_x0
    pin_half = numbers.mcon // 2
    if "VGND" in ports:
        writer.box("met1.pin", 0, -rail_half, width, rail_half)
        writer.text("met1.label", "VGND", x, 0)
    if "VPWR" in ports:
        writer.box("met1.pin", 0, numbers.height - rail_half, width, numbers.height + rail_half)
        writer.text("met1.label", "VPWR", x, numbers.height)
    if "VPB" in ports:
        y = numbers.height
        writer.box("nwell.pin", x - pin_half, y - pin_half, x + pin_half, y + pin_half)
        writer.text("nwell.label", "VPB", x, y)
    if "VNB" in ports:
        writer.box("pwell.pin", x - pin_half, -pin_half, x + pin_half, pin_half)
        writer.text("pwell.label", "VNB", x, 0)


def render(drawing, position, width, writer):
    numbers = drawing.numbers
    for shape in drawing.shapes:
        x0 = position[shape.left] + shape.x0
        x1 = position[shape.right] + shape.x1
        writer.box(shape.layer, x0, shape.y0, x1, shape.y1)
    half = numbers.contact // 2
    for net, (host, y, reach) in drawing.pins.items():
        x = _crossing(position, numbers, host, reach)
        net_li1 = db.Region()
        for shape in drawing.shapes:
            if shape.layer == "li1" and shape.net == net:
                net_li1.insert(db.Box(position[shape.left] + shape.x0, shape.y0, position[shape.right] + shape.x1, shape.y1))
        square = db.Region(db.Box(x - half, y - half, x + half, y + half)) & net_li1
        if not net_li1.merged().interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count():
            raise BuildError(f"{drawing.name}: pin {net} crossing is outside its li1")
        writer.cell.shapes(writer.index("li1.pin")).insert(square)
        writer.text("li1.label", net, x, y)


def check_edge_margins(drawing, position, width):
    """Every drawn shape keeps half its layer's spacing from both side edges (design review, issue 6)."""
    numbers = drawing.numbers
    for shape in drawing.shapes:
        margin = numbers.edge_margin(shape)
        x0 = position[shape.left] + shape.x0
        x1 = position[shape.right] + shape.x1
        if x0 < margin or x1 > width - margin:
            raise BuildError(
                f"{drawing.name}: {shape.layer} of {shape.net or shape.kind} at x {x0 / 1000:.3f} to "
                f"{x1 / 1000:.3f} um is within {margin / 1000:.3f} um of a side edge"
            )


# SPECIAL CELLS

def draw_tap(writer, numbers):
    """Substrate tie to VGND below the n-well, n-well tie to VPWR inside it."""
    width = numbers.site
    x = width // 2
    half = numbers.contact // 2
    select = numbers.select_overhang
    rules = numbers.rules

    # Keep each tie half of difftap.3 from the side edges, and tall enough for its area rule.
    tap_x = (width - numbers.diff_space) // 2
    area = max(to_nm(rules.value("psd.10b") * 1000), to_nm(rules.value("nsd.10b") * 1000))
    tap_y = max(half + numbers.tap_enclosure_one, -(-area // (2 * tap_x)) // 2)
    tap_y = -(-tap_y // numbers.grid) * numbers.grid
    if tap_x < half or x - tap_x < numbers.diff_space // 2:
        raise BuildError("TAP: the site is too narrow for a contacted tie (difftap.3, licon.1)")

    # Each tie sits in the middle of its own implant, which keeps the spacing of the
    # neighbours' nsdm and psdm bands and leaves a strip of the other implant that
    # joins the neighbours' bands.
    nsdm_strip = to_nm(rules.value("nsdm.2")) - select
    p_band = (nsdm_strip, numbers.psdm_bottom - to_nm(rules.value("psdm.1")))
    n_band = (numbers.nsdm_top + to_nm(rules.value("nsdm.1")), numbers.height + select - to_nm(rules.value("psdm.2")))
    grid = numbers.grid
    p_centre = (sum(p_band) // 2) // grid * grid
    n_centre = (sum(n_band) // 2) // grid * grid

    if p_centre + tap_y + numbers.nwell_ptap > numbers.nwell_bottom:
        raise BuildError("TAP: the substrate tie reaches the n-well (difftap.11)")
    if n_centre - tap_y - numbers.nwell_ntap < numbers.nwell_bottom:
        raise BuildError("TAP: the n-well tie leaves the n-well (difftap.10)")

    for centre, rail in ((p_centre, 0), (n_centre, numbers.height)):
        writer.box("tap", x - tap_x, centre - tap_y, x + tap_x, centre + tap_y)
        writer.box("licon1", x - half, centre - half, x + half, centre + half)
        reach = numbers.li_enclosure_one
        low, high = (rail, centre + half + reach) if rail == 0 else (centre - half - reach, rail)
        writer.box("li1", x - half, low, x + half, high)

    writer.box("nsdm", 0, -select, width, p_band[0])
    writer.box("psdm", 0, p_band[0], width, p_band[1])
    writer.box("nsdm", 0, n_band[0], width, n_band[1])
    writer.box("psdm", 0, n_band[1], width, numbers.height + select)
    return width


# LIBRARY

def cell_name(library, cell):
    return f"{library}__{cell}"


def generate_cell(library, cell, entry, rules, numbers):
    name = cell_name(library, cell)
    writer = Writer(rules, name)
    ports = entry["ports"]

    if entry["kind"] == "tap":
        width = draw_tap(writer, numbers)
        draw_frame(writer, numbers, width, poly_contacts=False, select=False)
    elif entry["kind"] == "fill":
        width = numbers.site * int(entry.get("sites", 1))
        draw_frame(writer, numbers, width, poly_contacts=False)
    else:
        stick_path = ROOT / "cells" / "sticks" / f"{cell}.toml"
        stick = stick_file.load(stick_path)
        signals = [port for port in ports if port not in ("VGND", "VPWR", "VPB", "VNB")]
        drawing = draw_stick(name, stick, numbers, signals)
        position, width = solve(drawing, stick_path)
        check_edge_margins(drawing, position, width)
        render(drawing, position, width, writer)
        draw_frame(writer, numbers, width, poly_contacts=drawing.mid_band)
    draw_power_labels(writer, numbers, width, ports)
    writer.merge()
    return writer


def generate_library(library, rules_path, out_dir, cells=None):
    rules = rule_table.load(rules_path)
    template_path = ROOT / "templates" / "row272.toml"
    numbers = Numbers(rules, template_file.load(template_path, rules))
    table = cell_table.load(ROOT / "cells" / "cells.toml")
    names = cells or [cell for cell, entry in table.items() if library in entry["libraries"]]

    # Draw every cell before writing any, so that a bad input leaves no partial library.
    writers = []
    for cell in names:
        if cell not in table:
            raise BuildError(f"cells/cells.toml: no cell {cell}")
        writers.append((cell, generate_cell(library, cell, table[cell], rules, numbers)))

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, writer in writers:
        path = out_dir / f"{writer.cell.name}.gds"
        temporary = path.with_name(f".{path.name}")
        writer.layout.write(str(temporary), db.SaveLayoutOptions())
        temporary.replace(path)
        written.append(path)
    return written
