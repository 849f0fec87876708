import math
from dataclasses import dataclass, field

import klayout.db as db

from mixvth import sticks as stick_file
from mixvth.cells import RAILS, SUPPLIES
from mixvth.compact import (
    RuleValues, Shape, build_constraints, check_edge_margins, check_rails, solve,
)
from mixvth.errors import BuildError
from mixvth.layout import (
    Writer, draw_frame, draw_power_labels, draw_tap, npc_band, rails, write_pins, write_shapes,
)
from mixvth.template import NM_PER_UM, to_nm

CONTACT_ROWS = {"n": ("n0", "n1"), "p": ("p0", "p1", "p2")}


def variable(slot):
    return f"s{slot:g}"


def slot_of(name):
    return float(name[1:])


# STICK LEVELS

def stick_levels(frame, values):
    """Height of every stick level, from the row frame and the rules."""
    half = values.half(values.contact)
    row_step = values.contact + values.contact_space
    rail_li = values.half(frame.rail_li)
    first_n = max(frame.n_bottom + values.diff_enclosure, rail_li + values.li_space + values.li_enclosure_one)
    last_p = min(frame.p_top - values.diff_enclosure, frame.height - rail_li - values.li_space - values.li_enclosure_one)
    levels = {
        "gnd": 0,
        "pwr": frame.height,
        "n0": first_n + half,
        "n1": first_n + half + row_step,
        "p2": last_p - half,
        "p1": last_p - half - row_step,
        "p0": last_p - half - 2 * row_step,
        "mid": frame.n_bottom + frame.n_width_max + values.contact_ndiff + half,
        "low": frame.n_bottom + frame.width_min + values.contact_ndiff + half,
        "high": frame.p_top - frame.width_min - values.contact_pdiff - half,
    }

    # Via levels put met1 around an mcon just met1.2 clear of the rails. A wire at
    # between touches a wire at mid, so that the two never leave a notch, and passes
    # low and high gate contacts.
    via_reach = values.half(frame.rail) + values.met1_space + half + values.met1_enclosure_one
    levels["via_n"] = via_reach
    levels["via_p"] = frame.height - via_reach
    levels["between"] = levels["mid"] + values.li_width

    # Strap levels carry poly across a row of split gates, as the kit's ebufn_2 does.
    # strap_n clears the widest nfet by poly.4, and strap_p clears strap_n by poly.2,
    # so a pfet above strap_p is at most p_top - strap_p - poly.4 - half a line wide.
    poly_half = values.half(values.poly_width)
    levels["strap_n"] = frame.n_bottom + frame.n_width_max + values.poly_diff + poly_half
    levels["strap_p"] = levels["strap_n"] + 2 * poly_half + values.poly_space
    li_half = values.half(values.li_width)
    if not (
        levels["low"] + half + values.li_space <= levels["between"] - li_half
        and levels["between"] + li_half + values.li_space <= levels["high"] - half
    ):
        raise BuildError(f"{frame.path}: no li1 wire fits between low and high gate contacts (li.3)")
    if levels["mid"] + half + values.contact_pdiff > frame.p_top - frame.p_width_max:
        raise BuildError(
            f"{frame.path}: n_width_max and p_width_max leave no gate contact band (licon.14, licon.9+psdm.5a)"
        )
    for track in range(frame.tracks):
        levels[f"t{track}"] = frame.track(track)
    return levels


# DRAWING

@dataclass
class Drawing:
    name: str
    stick: object
    frame: object
    values: RuleValues
    levels: dict
    shapes: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    steps: list = field(default_factory=list)
    mid_band: bool = False

    def level(self, item, name):
        if name in self.levels:
            return self.levels[name]
        if stick_file.TRACK.match(name):
            raise BuildError(
                f"{self.stick.path}: {item}: track {name} is outside the {self.frame.tracks} tracks of {self.frame.path}"
            )
        raise BuildError(f"{self.stick.path}: {item}: level {name} is not drawn in {self.frame.path}")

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


def _check_widths(drawing):
    stick, frame, values = drawing.stick, drawing.frame, drawing.values
    for device in stick.devices:
        item = f"{device.row} slot {device.slot}"
        exact = device.width * NM_PER_UM / values.grid
        if abs(exact - round(exact)) > 1e-6:
            raise BuildError(f"{stick.path}: {item}: W {device.width:g} is off the {values.grid} nm grid")
        if to_nm(device.width) < frame.width_min:
            raise BuildError(
                f"{stick.path}: {item}: W {device.width:g} is under width_min {frame.width_min / NM_PER_UM:g}"
            )
        limit = frame.n_width_max if device.row == "n" else frame.p_width_max
        if to_nm(device.width) > limit:
            raise BuildError(
                f"{stick.path}: {item}: W {device.width:g} is over the row's {limit / NM_PER_UM:g}"
            )


def _contact_rows(drawing, item):
    """W of the narrower neighbour, and the contact rows that fit it as (name, y)."""
    stick, values = drawing.stick, drawing.values
    where = f"{item.row} slot {item.slot}"
    widths = [
        device.width
        for device in (stick.device(item.row, item.slot - 1), stick.device(item.row, item.slot + 1))
        if device is not None
    ]
    if not widths:
        raise BuildError(f"{stick.path}: {where}: diffusion {item.net} has no device beside it")
    width = to_nm(min(widths))
    names = item.rows or CONTACT_ROWS[item.row]
    half = values.half(values.contact)
    fitting = []
    for name in names:
        y = drawing.level(f"rows {item.slot}.{item.row}", name)
        if item.row == "n":
            fits = y + half + values.diff_enclosure <= drawing.frame.n_bottom + width
        else:
            fits = y - half - values.diff_enclosure >= drawing.frame.p_top - width
        if fits:
            fitting.append((name, y))
        elif item.rows:
            raise BuildError(f"{stick.path}: {where}: row {name} is outside W {min(widths):g}")
    if not fitting:
        raise BuildError(f"{stick.path}: {where}: no contact fits W {min(widths):g}")
    return width, sorted(fitting, key=lambda row: row[1])


def _check_wire_rows(drawing, contact_rows):
    """Refuse a wire point on a contact row that its own diffusion does not draw, which would leave it open."""
    stick = drawing.stick
    for layer, lines in stick.wires.items():
        for net, points in lines:
            for index, point in enumerate(points):
                row = next((row for row, names in CONTACT_ROWS.items() if point.level in names), None)
                item = stick.diffusion(row, int(point.slot)) if row and point.slot == int(point.slot) else None
                if item is None or not item.contacted or item.net != net:
                    continue
                drawn = contact_rows[(row, item.slot)]
                if point.level in (name for name, _ in drawn):
                    continue

                # A vertical segment through the column that reaches a drawn row also joins it.
                y = drawing.level(f"{layer} {net}", point.level)
                spans = [
                    sorted((y, drawing.level(f"{layer} {net}", other.level)))
                    for other in (points[index - 1] if index else None, points[index + 1] if index + 1 < len(points) else None)
                    if other is not None and other.slot == point.slot
                ]
                if any(low <= row_y <= high for low, high in spans for _, row_y in drawn):
                    continue
                raise BuildError(
                    f"{stick.path}: {layer} {net}: point {point.slot:g}:{point.level} is on no contact row of "
                    f"the {row} diffusion at slot {item.slot}, which draws {' '.join(name for name, _ in drawn)}"
                )


# STICK TO SHAPES

def draw_stick(name, stick, frame, values, cell_nets):
    drawing = Drawing(name, stick, frame, values, stick_levels(frame, values))
    _check_widths(drawing)
    runs = _runs(stick)
    half = values.half(values.contact)
    diff_half = half + values.diff_enclosure_one

    # DIFFUSION
    for device in stick.devices:
        width = to_nm(device.width)
        y0, y1 = _row_span(frame, device.row, width)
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

    # CONTACTED DIFFUSION
    contact_rows = {}
    for item in stick.diffusions:
        if not item.contacted:
            continue
        run = frozenset([runs[(item.row, item.slot)]])
        kind = f"{item.row}diff"
        width, rows = _contact_rows(drawing, item)
        contact_rows[(item.row, item.slot)] = rows
        heights = [y for _, y in rows]
        y0, y1 = _row_span(frame, item.row, width)
        drawing.anchored("diff", item.net, item.slot, -diff_half, diff_half, y0, y1, kind=kind, runs=run)
        for y in heights:
            drawing.anchored("licon1", item.net, item.slot, -half, half, y - half, y + half, kind="contact")

        # A contact-wide li1 strip that passes the contacts by li.5 at both ends
        enclosure = values.li_enclosure_one
        low, high = heights[0] - half - enclosure, heights[-1] + half + enclosure
        if item.net == RAILS["n"]:
            low = 0
        if item.net == RAILS["p"]:
            high = frame.height
        drawing.anchored("li1", item.net, item.slot, -half, half, low, high)
    _check_wire_rows(drawing, contact_rows)

    # GATES
    _draw_gates(drawing, runs)

    # WIRES
    for layer, lines in stick.wires.items():
        for net, points in lines:
            _draw_wire(drawing, layer, net, points)
    li_half = values.half(values.li_width)
    for layer, net, first, second in stick.boxes:
        where = f"{layer} {net}"
        low, high = sorted(drawing.level(where, point.level) for point in (first, second))
        left, right = sorted((first.slot, second.slot))
        drawing.stretch(layer, net, left, -li_half, right, li_half, low - li_half, high + li_half, kind="box")

    # PINS
    # The window is where the router's via may sit relative to the pin's column,
    # and the solver puts a grid line inside it.
    via_x0, via_y0, via_x1, via_y1 = frame.via_li1
    for net, points in stick.pins.items():
        if net not in cell_nets:
            raise BuildError(f"{stick.path}: pin {net} is not a port of {name}")
        slot = points[0].slot
        host = variable(slot)
        window = [-math.inf, math.inf]
        heights = [drawing.level(f"pin {net}", point.level) for point in points]
        for y in heights:
            if net in stick.wide_pins:
                pad = values.half(values.contact) + values.li_enclosure_one
                drawing.anchored("li1", net, slot, -pad, pad, y + via_y0, y + via_y1, kind="pin")
            # The widest pad of the column that reaches into the crossing's height is
            # widened over it where it falls short, else the via's own square is drawn.
            touching = [
                shape for shape in drawing.shapes
                if shape.layer == "li1" and shape.net == net and shape.anchored and shape.left == host
                and shape.y0 < y + via_y1 and shape.y1 > y + via_y0 and shape.x0 <= via_x0 and shape.x1 >= via_x1
            ]
            if touching:
                widest = max(touching, key=lambda shape: shape.x1 - shape.x0)
                if widest.y0 > y + via_y0 or widest.y1 < y + via_y1:
                    drawing.anchored("li1", net, slot, widest.x0, widest.x1, y + via_y0, y + via_y1, kind="pin")
                reach = (widest.x0 - via_x0, widest.x1 - via_x1)
            else:
                drawing.anchored("li1", net, slot, via_x0, via_x1, y + via_y0, y + via_y1, kind="pin")
                reach = (0, 0)
            window = [max(window[0], reach[0]), min(window[1], reach[1])]
        if window[0] > window[1]:
            raise BuildError(f"{stick.path}: pin {net}: its crossings have no common column")
        drawing.pins[net] = (host, heights, tuple(window))
    for net in cell_nets:
        if net not in drawing.pins:
            raise BuildError(f"{stick.path}: port {net} has no [pin] entry")
    return drawing


def _row_span(frame, row, width):
    if row == "n":
        return frame.n_bottom, frame.n_bottom + width
    return frame.p_top - width, frame.p_top


def _draw_gates(drawing, runs):
    stick, frame, values = drawing.stick, drawing.frame, drawing.values
    half = values.half(values.contact)
    poly_half = values.half(values.poly_width)
    gate_half = values.half(frame.length)
    contacts = {(contact.slot, contact.part): contact for contact in stick.contacts}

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
            y = drawing.level(f"contact {label}", contact.level)
            reach = half + values.poly_enclosure_one if contact.contacted else poly_half
            bottom = frame.n_bottom - values.endcap if n_part else y - reach
            top = frame.p_top + values.endcap if p_part else y + reach
            if n_part:
                top = max(top, frame.n_bottom + to_nm(n_part.width) + values.endcap)
            if p_part:
                bottom = min(bottom, frame.p_top - to_nm(p_part.width) - values.endcap)
            drawing.anchored(
                "poly", net, slot, -gate_half, gate_half, bottom, top, kind="gate", group=group, runs=device_runs
            )
            if contact.contacted:
                _draw_gate_contact(drawing, contact, y, net, group)
    if contacts:
        key = next(iter(contacts))
        raise BuildError(f"{stick.path}: contact {key[0]} names no gate")


def _draw_gate_contact(drawing, contact, y, net, group):
    values = drawing.values
    pad_x, pad_y = _draw_poly_contact(drawing, net, contact.at, contact.level, y, contact.vertical, group)
    if contact.at != contact.slot:
        edge = values.half(values.poly_width)
        if contact.at < contact.slot:
            drawing.stretch("poly", net, contact.at, -pad_x, contact.slot, edge, y - pad_y, y + pad_y, kind="strap", group=group)
        else:
            drawing.stretch("poly", net, contact.slot, -edge, contact.at, pad_x, y - pad_y, y + pad_y, kind="strap", group=group)


def _draw_poly_contact(drawing, net, at, level, y, vertical, group=""):
    """Licon, poly pad, li1 pad and npc of a poly contact. Gives the half width and half height of its pad."""
    frame, values = drawing.frame, drawing.values
    half = values.half(values.contact)
    pad_x = half + values.poly_enclosure
    pad_y = half + values.poly_enclosure_one
    drawing.anchored("licon1", net, at, -half, half, y - half, y + half, kind="polycontact")
    drawing.anchored("poly", net, at, -pad_x, pad_x, y - pad_y, y + pad_y, kind="pad", group=group)

    enclosure = values.li_enclosure_one
    if vertical:
        drawing.anchored("li1", net, at, -half, half, y - half - enclosure, y + half + enclosure)
    else:
        drawing.anchored("li1", net, at, -half - enclosure, half + enclosure, y - half, y + half)

    # A contact off the band gets its own npc patch, joined to the band.
    if level == "mid":
        drawing.mid_band = True
    else:
        band = npc_band(frame, values, drawing.levels["mid"])
        patch = npc_band(frame, values, y)
        margin = patch[1] - y
        drawing.anchored("npc", "npc", at, -margin, margin, min(patch[0], band[0]), max(patch[1], band[1]), kind="patch")
    return pad_x, pad_y


def _draw_wire(drawing, layer, net, points):
    values = drawing.values
    if layer == "poly":
        half_width = end = values.half(values.poly_width)
    elif layer == "li1":
        half_width = end = values.half(values.li_width)
    else:
        half_width = values.half(values.mcon) + values.met1_enclosure
        end = values.half(values.mcon) + values.met1_enclosure_one

    # A segment reaches past a polyline end by the end enclosure, and past a corner by half its width.
    where = f"{layer} {net}"
    last = len(points) - 1
    for index, (first, second) in enumerate(zip(points, points[1:])):
        y0 = drawing.level(where, first.level)
        y1 = drawing.level(where, second.level)
        reach_first = end if index == 0 else half_width
        reach_second = end if index + 1 == last else half_width
        if first.slot == second.slot:
            (low, low_reach), (high, high_reach) = sorted(((y0, reach_first), (y1, reach_second)))
            drawing.anchored(layer, net, first.slot, -half_width, half_width, low - low_reach, high + high_reach, kind="wire")
        else:
            (left, left_reach), (right, right_reach) = sorted(((first.slot, reach_first), (second.slot, reach_second)))
            drawing.stretch(layer, net, left, -left_reach, right, right_reach, y0 - half_width, y0 + half_width, kind="wire")

    if layer == "met1":
        half = values.half(values.mcon)
        for point in points:
            if not point.via:
                continue
            y = drawing.level(where, point.level)
            drawing.anchored("mcon", net, point.slot, -half, half, y - half, y + half)
            drawing.anchored("li1", net, point.slot, -half, half, y - half, y + half)

    # A marked point of a poly wire is a contact up to li1, as beside a gate.
    if layer == "poly":
        for point in points:
            if point.via:
                _draw_poly_contact(drawing, net, point.slot, point.level, drawing.level(where, point.level), False)


# SOLVING

def place(drawing):
    """Constraints of the drawing in slot order, solved, with the width in whole sites."""
    stick, values = drawing.stick, drawing.values
    check_rails(drawing.shapes, values, drawing.frame, stick.path)
    order = sorted({shape.left for shape in drawing.shapes} | {shape.right for shape in drawing.shapes}, key=slot_of)
    graph = build_constraints(drawing.shapes, values, order, stick.path)

    steps = _step_distances(drawing)
    for (column, gate), (distance, rule) in steps.items():
        left, right = sorted((column, gate))
        graph.at_least(variable(left), variable(right), distance, f"{rule} at the step of slot {column}")

    _tighten(drawing, graph, steps)
    position, width = solve(graph, drawing.pins, drawing.frame, stick.path)
    check_edge_margins(drawing.shapes, values, position, width, drawing.name)
    return position, width


def _step_distances(drawing):
    """At each width step, the least distance of each gate from the column centre, with its rule."""
    values = drawing.values
    gate_half = values.half(drawing.frame.length)
    distances = {}
    for column, narrow, wide in drawing.steps:
        distances[(column, narrow)] = (gate_half + values.poly_diff, "poly.4")
        distances[(column, wide)] = (gate_half + values.overhang, "poly.7")
    return distances


def _tighten(drawing, graph, steps):
    """Hold each contacted signal diffusion at its least distance from the gates beside it."""
    stick, values = drawing.stick, drawing.values
    least = values.half(drawing.frame.length) + values.contact_gate + values.half(values.contact)
    for item in stick.diffusions:
        if not item.contacted or item.net in RAILS.values():
            continue
        for side in (-1, 1):
            if stick.device(item.row, item.slot + side) is None:
                continue
            gate = item.slot + side
            distance = max(least, steps.get((item.slot, gate), (0, ""))[0])
            near, far = (variable(gate), variable(item.slot)) if side > 0 else (variable(item.slot), variable(gate))
            graph.at_least(near, far, -distance, f"{item.row} diffusion {item.net} at slot {item.slot} held to gate {gate}")


# PIN AND MET1 RULES

def _placed(shape, position):
    return db.Box(position[shape.left] + shape.x0, shape.y0, position[shape.right] + shape.x1, shape.y1)


def usable_crossings(net, li1, met1, frame, values, width):
    """Grid crossings where the router's via lands wholly in the net's li1 and keeps met1.2 from other nets."""
    x0, y0, x1, y1 = frame.via_li1
    m0, n0, m1, n1 = frame.via_met1
    net_li1 = li1.get(net, db.Region()).merged()
    others = db.Region()
    for other, region in met1.items():
        if other != net:
            others += region
    found = []
    for track in range(frame.tracks):
        y = frame.track(track)
        for x in range(frame.grid_x0, width, frame.grid_dx):
            if not (db.Region(db.Box(x + x0, y + y0, x + x1, y + y1)) - net_li1).is_empty():
                continue
            keep_out = db.Box(x + m0, y + n0, x + m1, y + n1).enlarged(values.met1_space, values.met1_space)
            if (db.Region(keep_out) & others).is_empty():
                found.append((x, y))
    return found


def blocked_tracks(shapes, frame, values):
    """Horizontal met1 tracks that a least-width wire could not pass, for each box given."""
    reach = values.half(values.met1_width) + values.met1_space
    return {
        track for track in range(frame.tracks)
        for box in shapes
        if box.bottom < frame.track(track) + reach and box.top > frame.track(track) - reach
    }


def check_rules(drawing, position, width, outputs, met1_tracks=None):
    frame, values, name = drawing.frame, drawing.values, drawing.name
    allowed = frame.signal_met1_tracks if met1_tracks is None else met1_tracks
    li1, met1, squares = {}, {}, []
    for shape in drawing.shapes:
        box = _placed(shape, position)
        if shape.layer == "li1" and shape.kind == "pin":
            squares.append((shape.net, box))
        if shape.layer == "li1":
            li1.setdefault(shape.net, db.Region()).insert(box)
        elif shape.layer == "met1":
            met1.setdefault(shape.net, db.Region()).insert(box)
    signal = {net: region.merged() for net, region in met1.items()}
    for net, box in rails(frame, values, width).items():
        met1.setdefault(net, db.Region()).insert(box)

    # Signal met1 may block only so many horizontal tracks
    boxes = [box for region in signal.values() for box in region.each()]
    blocked = blocked_tracks([box.bbox() for box in boxes], frame, values)
    if len(blocked) > allowed:
        raise BuildError(
            f"{name}: signal met1 of {' '.join(sorted(signal))} blocks tracks "
            f"{' '.join(f't{track}' for track in sorted(blocked))}, more than the {allowed} allowed"
        )

    # Each pin's via square joins the rest of its li1
    for net, box in squares:
        rest = db.Region()
        for shape in drawing.shapes:
            if shape.layer == "li1" and shape.net == net and shape.kind != "pin":
                rest.insert(_placed(shape, position))
        if not rest.interacting(db.Region(box)).count():
            raise BuildError(f"{name}: pin {net}: the via square at {box.center().x / NM_PER_UM:.3f} um touches no li1 of {net}")

    # Crossings for the router
    check_crossings(drawing.pins, outputs, li1, met1, frame, values, width, name)


def check_crossings(pins, outputs, li1, met1, frame, values, width, where):
    """Each pin has the grid crossings that the template asks of an input or an output."""
    for net in pins:
        need = frame.output_crossings if net in outputs else frame.input_crossings
        found = usable_crossings(net, li1, met1, frame, values, width)
        if len(found) < need:
            raise BuildError(
                f"{where}: pin {net} has {len(found)} grid crossings where a {frame.via} lands wholly in its li1 "
                f"and keeps met1.2 from other nets, and needs {need}"
            )


# LIBRARY

def generate_cell(library, cell, values):
    frame = library.frame
    entry = library.cells[cell]
    name = library.cell_name(cell)
    writer = Writer(values.rules, name)
    if frame.select is None:
        raise BuildError(f"{frame.path}: [select] is missing; the generator draws the select bands from it")

    if entry["kind"] == "tap":
        width = draw_tap(writer, frame, values)
        draw_frame(writer, frame, values, width, select=False)
    elif entry["kind"] == "fill":
        width = frame.site_width * entry["sites"]
        draw_frame(writer, frame, values, width)
    else:
        stick = stick_file.load(library.stick(cell))
        signals = [port for port in entry["ports"] if port not in SUPPLIES]
        drawing = draw_stick(name, stick, frame, values, signals)
        position, width = place(drawing)
        check_rules(drawing, position, width, entry["outputs"], entry.get("met1_tracks"))
        write_shapes(writer, drawing.shapes, position)
        write_pins(writer, drawing.shapes, drawing.pins, position, frame, values, name)
        band = npc_band(frame, values, drawing.levels["mid"]) if drawing.mid_band else None
        draw_frame(writer, frame, values, width, poly_contact_band=band)

        # Patches of nearby poly contacts merge rather than leave a gap under npc.2.
        writer.close("npc", values.npc_space)
    draw_power_labels(writer, frame, values, width, entry["ports"])
    writer.merge()
    return writer


def generate_library(library, values, out_dir, cells=None):
    names = cells or list(library.cells)

    # Draw every cell before writing any, so that a bad input leaves no partial library.
    writers = []
    for cell in names:
        if cell not in library.cells:
            raise BuildError(f"{library.table_path}: library {library.name} has no cell {cell}")
        writers.append(generate_cell(library, cell, values))

    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for writer in writers:
        path = out_dir / f"{writer.cell.name}.gds"
        writer.write(path)
        written.append(path)
    return written
