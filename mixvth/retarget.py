import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from mixvth import implants, recover, stretch
from mixvth.cells import BODIES, RAILS, SUPPLIES
from mixvth.errors import BuildError
from mixvth.layout import Writer, draw_power_labels, rails
from mixvth.template import NM_PER_UM


def _um(value):
    return f"{value / NM_PER_UM:.3f}"


@dataclass
class Result:
    name: str
    source_width: int
    target_width: int
    source_height: int
    target_height: int
    cuts: list
    seconds: float
    writer: object = None

    @property
    def ratio(self):
        return (self.target_width * self.target_height) / (self.source_width * self.source_height)


# SCHEMATICS

def _logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def planned_schematic(path, source_name, target_name, plan, folder):
    """The source schematic renamed to the target cell, with each device's model taken from the plan."""
    path = Path(path)
    if not path.exists():
        raise BuildError(f"{path}: schematic not found")
    lines = []
    for line in _logical_lines(path.read_text()):
        words = line.split()
        if words and words[0].upper() in (".SUBCKT", ".ENDS") and len(words) > 1 and words[1] == source_name:
            words[1] = target_name
            line = " ".join(words)
        elif words and words[0][:1].upper() == "M" and len(words) >= 6 and words[0] in plan:
            words[5] = plan[words[0]]
            line = " ".join(words)
        lines.append(line)
    planned = Path(folder) / f"{target_name}.cdl"
    planned.write_text("\n".join(lines) + "\n")
    return planned


def schematic_ports(path, cell_name):
    """The port names of a .subckt, in order."""
    for line in _logical_lines(Path(path).read_text()):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == cell_name:
            return [word for word in words[2:] if "=" not in word]
    raise BuildError(f"{path}: has no .subckt {cell_name}")


# ONE CELL

def _devices(layout, cell_name, schematic, rules, where):
    """Paired devices of a drawn cell, or an empty list for a cell without devices that matches its ports."""
    extracted, l2n = recover.extract(layout, cell_name, rules)
    reference = recover.read_schematic(schematic)
    circuit = reference.circuit_by_name(cell_name)
    if circuit is not None and not list(circuit.each_device()):
        recover.compare(extracted, reference, cell_name, where)
        return [], extracted, l2n
    return recover.pair(extracted, reference, cell_name, where), extracted, l2n


def _gate_boxes(source, devices):
    """The source gate box of each paired device, found under its gate centre."""
    gates = (source.region("poly") & source.region("diff")).merged()
    boxes = {}
    for device in devices:
        centre = db.Point(round(device.x * NM_PER_UM), round(device.y * NM_PER_UM))
        found = [polygon for polygon in gates.each() if polygon.inside(centre)]
        if len(found) != 1:
            raise BuildError(f"{source.name}: no single gate lies under device {device.name} at {centre}")
        boxes[device.name] = found[0].bbox()
    return boxes


def _supply_shapes(extracted, l2n, cell_name):
    circuit = extracted.circuit_by_name(cell_name)
    shapes = {}
    for rail in RAILS.values():
        net = circuit.net_by_name(rail)
        if net is None:
            continue
        for layer, name in (("li1", "li1"), ("met1", "met1"), ("diff", "sd")):
            shapes.setdefault(layer, db.Region())
            shapes[layer] += l2n.shapes_of_net(net, l2n.layer_by_name(name), True)
    return shapes


def _check_pins(extracted, l2n, cell_name, ports, outputs, frame, values, width, where):
    """Each signal pin keeps the grid crossings that the source generator asks of it."""
    from mixvth.generate import check_crossings

    circuit = extracted.circuit_by_name(cell_name)
    li1, met1 = {}, {}
    for net in circuit.each_net():
        li1[net.expanded_name()] = l2n.shapes_of_net(net, l2n.layer_by_name("li1"), True)
        met1[net.expanded_name()] = l2n.shapes_of_net(net, l2n.layer_by_name("met1"), True)
    pins = [port for port in ports if port not in SUPPLIES]
    check_crossings(pins, outputs, li1, met1, frame, values, width, where)


def retarget_cell(gds_path, source_name, target_name, schematic, source_frame, target_frame, values, ports, plan=None, outputs=()):
    """The source cell stretched into the target row with implant islands from the plan, as a Writer.

    plan maps each schematic device to its model; without one every device keeps its source type.
    """
    started = time.perf_counter()
    rules = values.rules
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise BuildError(f"{gds_path}: does not read: {error}") from None

    # RECOVERY
    devices, extracted, l2n = _devices(layout, source_name, schematic, rules, schematic)
    names = {device.name for device in devices}
    if plan is None:
        plan = {device.name: device.model for device in devices}
    for name in plan:
        if name not in names:
            raise BuildError(f"{source_name}: the threshold plan names device {name}, which the cell lacks")
    for name in sorted(names - set(plan)):
        raise BuildError(f"{source_name}: the threshold plan gives device {name} no type")

    # CUTS
    source = stretch.read_source(layout, source_name, rules, source_frame)
    boxes = _gate_boxes(source, devices)
    gates = [(device.name, plan[device.name], boxes[device.name]) for device in devices]
    bounds = stretch.device_bounds(source, target_frame, values) + stretch.select_bounds(source_frame, target_frame)
    bounds += stretch.island_bounds(implants.island_gates(gates), source, target_frame, implants.enclosures(values))
    lines = stretch.Lines(source, source_frame.rail_li, values, _supply_shapes(extracted, l2n, source_name))
    cuts = stretch.plan_cuts(source, target_frame, bounds, stretch.pin_points(source, target_frame), lines, target_frame.grid_dy)
    shapes, texts = stretch.apply(source, cuts, stretch.source_rails(source, source_frame.rail))

    # TARGET FRAME
    width, height = source.width, target_frame.height
    writer = Writer(rules, target_name)
    for layer, region in shapes.items():
        writer.cell.shapes(writer.index(layer)).insert(region)
    for layer, items in texts.items():
        for text in items:
            writer.cell.shapes(writer.index(layer)).insert(text)
    for rail in rails(target_frame, values, width).values():
        writer.box("met1", rail.left, rail.bottom, rail.right, rail.top)
    overhang = target_frame.nwell_overhang
    writer.box("nwell", -overhang, target_frame.nwell_bottom, width + overhang, height + overhang)
    writer.box("areaid.sc", 0, 0, width, height)
    writer.box("prbndry", 0, 0, width, height)
    draw_power_labels(writer, target_frame, values, width, ports)

    # IMPLANTS
    moved = [(name, model, box.moved(0, stretch.shift(cuts, box.bottom) - box.bottom)) for name, model, box in gates]
    implants.check_gate_margins(moved, values, width, source_name)
    for layer, region in implants.islands(moved, values, width, height, target_frame.island_margin, source_name).items():
        writer.cell.shapes(writer.index(layer)).insert(region)
    writer.merge()

    # INVARIANT
    with tempfile.TemporaryDirectory() as folder:
        planned = planned_schematic(schematic, source_name, target_name, plan, folder)
        try:
            _, extracted, l2n = _devices(writer.layout, target_name, planned, rules, f"the retargeted {target_name}")
        except BuildError as error:
            raise BuildError(f"{source_name}: the retargeted layout breaks the retargeter's invariant: {error}") from None
    _check_pins(extracted, l2n, target_name, ports, outputs, target_frame, values, width, source_name)

    return Result(
        target_name, source.width, width, source.height, height, cuts, time.perf_counter() - started, writer
    )


# LIBRARY

def retarget_library(source, target, values, out_dir, cells=None, report=print):
    """Retarget the target library's cells from the source library's GDS, all or nothing."""
    names = cells or [cell for cell in target.cells if cell in source.cells]
    for cell in names:
        if cell not in target.cells:
            raise BuildError(f"{target.table_path}: library {target.name} has no cell {cell}")
        if cell not in source.cells:
            raise BuildError(f"{target.table_path}: cell {cell} of {target.name} has no source in {source.name}")

    results = []
    for cell in names:
        gds_path = source.folder("gds") / f"{source.cell_name(cell)}.gds"
        if not gds_path.exists():
            raise BuildError(f"{gds_path}: source layout not found")
        schematic = source.root / "cells" / "src" / f"{cell}.cdl"
        result = retarget_cell(
            gds_path, source.cell_name(cell), target.cell_name(cell), schematic,
            source.frame, target.frame, values, target.cells[cell]["ports"], outputs=target.cells[cell].get("outputs", ()),
        )
        report(
            f"mixvth retarget: {result.name} {_um(result.source_width)} um wide, cuts "
            + (" ".join(f"{_um(cut.y)}+{_um(cut.move)}" for cut in result.cuts) or "none")
            + f", {result.seconds:.2f} s"
        )
        results.append(result)

    out_dir.mkdir(parents=True, exist_ok=True)
    for result in results:
        result.writer.write(out_dir / f"{result.name}.gds")
    return results


def summary(results):
    lines = [
        f"{'cell':24} {'source um':>10} {'target um':>10} {'area ratio':>10} {'seconds':>8}",
    ]
    for result in results:
        lines.append(
            f"{result.name:24} {_um(result.source_width):>10} {_um(result.target_width):>10} "
            f"{result.ratio:10.2f} {result.seconds:8.2f}"
        )
    lines.append(f"{'total':24} {'':>10} {'':>10} {'':>10} {sum(result.seconds for result in results):8.2f}")
    return "\n".join(lines)


# A CELL FROM OUTSIDE THE TABLE

def outside_entry(schematic, cell_name):
    """A cell-table entry for a cell known only by its schematic: inputs reach gates only."""
    ports = schematic_ports(schematic, cell_name)
    reference = recover.read_schematic(schematic)
    circuit = reference.circuit_by_name(cell_name)
    inputs, outputs = [], []
    for port in ports:
        if port in SUPPLIES:
            continue
        net = circuit.net_by_name(port)
        terminals = [] if net is None else [
            terminal.device().device_class().terminal_definitions()[terminal.terminal_id()].name
            for terminal in net.each_terminal()
        ]
        (inputs if terminals and all(name == "G" for name in terminals) else outputs).append(port)
    kind = "logic" if inputs or outputs else ("tap" if BODIES["p"] not in ports else "fill")
    return {"kind": kind, "ports": ports, "inputs": inputs, "outputs": outputs}


def top_cell_name(gds_path):
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise BuildError(f"{gds_path}: does not read: {error}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise BuildError(f"{gds_path}: has {len(tops)} top cells, and the retargeter takes one")
    return tops[0]

