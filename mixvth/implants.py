import klayout.db as db

from mixvth.errors import BuildError
from mixvth.recover import NFET_LVT, PFET_HVT
from mixvth.template import NM_PER_UM

# implant layer, gate enclosure, width and spacing rule of each type that takes an island
ISLANDS = {
    PFET_HVT: ("hvtp", "hvtp.3", "hvtp.1", "hvtp.2"),
    NFET_LVT: ("lvtn", "lvtn.4b", "lvtn.1a", "lvtn.2"),
}

# Gate-to-implant and implant-to-implant rules that a neighbour's islands could meet
GATE_RULES = ("hvtp.4", "lvtn.3a", "lvtn.3b", "lvtn.9")


def _um(value):
    return f"{value / NM_PER_UM:.3f}"


def enclosures(values):
    """Each implant layer's gate enclosure in nm, with the enclosure and spacing rule names."""
    return {layer: (values.nm(enclosure), enclosure, spacing) for layer, enclosure, _, spacing in ISLANDS.values()}


def island_gates(gates):
    """The gate boxes that each implant layer covers, from (device, model, box) triples."""
    covered = {}
    for _, model, box in gates:
        if model in ISLANDS:
            covered.setdefault(ISLANDS[model][0], []).append(box)
    return covered


def check_gate_margins(gates, values, width, cell):
    """Every gate half of each gate rule inside the side edges, so that any neighbour's islands clear it."""
    for rule in GATE_RULES:
        margin = values.half(values.nm(rule))
        for name, _, box in gates:
            gap = min(box.left, width - box.right)
            if gap < margin:
                raise BuildError(
                    f"{cell}: the gate of {name} at x {_um(box.left)} to {_um(box.right)} um is {_um(gap)} um "
                    f"from a side edge, under half of {rule} ({_um(margin)} um), as the implant edge policy asks"
                )


def islands(gates, values, width, height, margin, cell):
    """The implant region of each layer: gates grown by the enclosure, merged below the spacing, widened to the width."""
    drawn = {}
    for layer, enclosure_rule, width_rule, spacing_rule in ISLANDS.values():
        boxes = [box for _, model, box in gates if ISLANDS.get(model, ("",))[0] == layer]
        if not boxes:
            continue
        enclosure = values.nm(enclosure_rule)
        least = values.nm(width_rule)
        half_space = values.half(values.nm(spacing_rule))

        # Grow, then close every gap under the spacing rule
        region = db.Region([box.enlarged(enclosure, enclosure) for box in boxes]).merged()
        region = region.sized(half_space).sized(-half_space).merged()

        # Widen to the width rule
        widened = db.Region()
        for polygon in region.each():
            box = polygon.bbox()
            short_x = max(0, least - box.width())
            short_y = max(0, least - box.height())
            if short_x or short_y:
                widened.insert(box.enlarged(values.half(short_x), values.half(short_y)))
            else:
                widened.insert(polygon)
        region = widened.merged()
        narrow = region.width_check(least)
        if not narrow.is_empty():
            raise BuildError(f"{cell}: the {layer} island at {narrow.bbox()} is under {width_rule} after merging")

        # Implant edge policy
        inside = db.Region(db.Box(margin, margin, width - margin, height - margin))
        outside = region - inside
        if not outside.is_empty():
            box = outside.bbox()
            raise BuildError(
                f"{cell}: the {layer} island reaches {box} nm, within half of {spacing_rule} ({_um(margin)} um) "
                f"of the cell edge, which the implant edge policy forbids"
            )
        drawn[layer] = region
    return drawn
