from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from mixvth.errors import BuildError

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
MODELS = (NFET, NFET_LVT, PFET, PFET_HVT)
SIZE_TOLERANCE = 0.001


# SCHEMATICS

class _Reader(db.NetlistSpiceReaderDelegate):
    """Reads the kit's MOS models as four-terminal devices with W and L in um, as the CDL states them."""

    def __init__(self):
        super().__init__()
        self.classes = {}

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element != "M" or len(nets) != 4:
            return super().element(circuit, element, name, model, value, nets, parameters)
        model = model.lower()
        if model not in MODELS:
            self.error(f"device {element}{name} has model {model}, which the recovery does not know")
        device_class = self.classes.get(model)
        if device_class is None:
            device_class = db.DeviceClassMOS4Transistor()
            device_class.name = model
            circuit.netlist().add(device_class)
            self.classes[model] = device_class
        device = circuit.create_device(device_class, name)
        for terminal, net in zip(("D", "G", "S", "B"), nets):
            device.connect_terminal(terminal, net)
        device.set_parameter("W", parameters.get("W", 0.0))
        device.set_parameter("L", parameters.get("L", 0.0))
        return True


def read_schematic(path):
    path = Path(path)
    if not path.exists():
        raise BuildError(f"{path}: schematic not found")
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(_Reader()))
    except RuntimeError as error:
        raise BuildError(f"{path}: schematic does not read: {error}") from None
    return netlist


# LAYOUT

def extract(layout, cell_name, rules):
    """Devices and nets of a drawn cell: pfet in n-well, nfet outside it, hvtp and lvtn set the type."""
    cell = layout.cell(cell_name)
    if cell is None:
        raise BuildError(f"layout has no cell {cell_name}")

    # The substrate is a box over the cell, so that nfets get a body terminal.
    work = db.Layout()
    work.dbu = layout.dbu
    top = work.create_cell(cell_name)
    top.copy_tree(cell)
    substrate_index = work.layer(1000, 0)
    top.shapes(substrate_index).insert(top.bbox().enlarged(1000, 1000))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(work, top, []))

    def layer(name):
        layer_number, datatype = rules.layer(name)
        return l2n.make_layer(work.layer(layer_number, datatype), name)

    def text(name):
        layer_number, datatype = rules.layer(name)
        return l2n.make_text_layer(work.layer(layer_number, datatype), name)

    nwell = layer("nwell")
    diff = layer("diff")
    tap = layer("tap")
    poly = layer("poly")
    licon = layer("licon1")
    li1 = layer("li1")
    mcon = layer("mcon")
    met1 = layer("met1")
    hvtp = layer("hvtp")
    lvtn = layer("lvtn")
    li1_label = text("li1.label")
    met1_label = text("met1.label")
    nwell_label = text("nwell.label")
    pwell_label = text("pwell.label")
    substrate = l2n.make_layer(substrate_index, "substrate")

    pdiff = diff & nwell
    ndiff = diff - nwell
    gate = poly & diff
    sd = diff - poly
    n_tie = tap & nwell
    p_tie = tap - nwell
    for region, name in ((pdiff, "pdiff"), (ndiff, "ndiff"), (sd, "sd"), (n_tie, "n_tie"), (p_tie, "p_tie")):
        l2n.register(region, name)

    devices = (
        (PFET_HVT, gate & nwell & hvtp, nwell),
        (PFET, (gate & nwell) - hvtp, nwell),
        (NFET_LVT, (gate - nwell) & lvtn, substrate),
        (NFET, (gate - nwell) - lvtn, substrate),
    )
    for model, gates, body in devices:
        l2n.register(gates, f"gate_{model}")
        l2n.extract_devices(
            db.DeviceExtractorMOS4Transistor(model),
            {"SD": sd, "G": gates, "P": poly, "W": body},
        )

    for region in (sd, poly, licon, li1, mcon, met1, nwell, n_tie, p_tie, substrate):
        l2n.connect(region)
    joins = (
        (sd, licon), (poly, licon), (n_tie, licon), (p_tie, licon), (n_tie, nwell), (p_tie, substrate),
        (licon, li1), (li1, mcon), (mcon, met1),
        (li1, li1_label), (met1, met1_label), (nwell, nwell_label), (substrate, pwell_label),
    )
    for lower, upper in joins:
        l2n.connect(lower, upper)

    l2n.extract_netlist()
    netlist = l2n.netlist()

    # make_top_level_pins skips a circuit without devices, so labelled nets become pins here.
    circuit = netlist.circuit_by_name(cell_name)
    for net in list(circuit.each_net()):
        if net.name and net.pin_count() == 0:
            pin = circuit.create_pin(net.name)
            circuit.connect_pin(pin, net)
    return netlist, l2n


# COMPARISON

def compare(extracted, reference, cell_name, where):
    circuit = reference.circuit_by_name(cell_name)
    if circuit is None:
        raise BuildError(f"{where}: has no .subckt {cell_name}")
    layout_circuit = extracted.circuit_by_name(cell_name)
    if layout_circuit is None:
        raise BuildError(f"{where}: the layout has no cell {cell_name}")

    # A cell with no device is judged by its ports alone.
    if not list(circuit.each_device()):
        wanted = sorted(pin.name().upper() for pin in circuit.each_pin())
        found = sorted(pin.name().upper() for pin in layout_circuit.each_pin())
        if wanted != found or list(layout_circuit.each_device()):
            raise BuildError(f"{where}: layout of {cell_name} has ports {found}, the schematic {wanted}")
        return

    for netlist in (extracted, reference):
        netlist.combine_devices()
        netlist.simplify()

    comparer = _comparer(extracted, reference)

    logger = _Differences()
    if not comparer.compare(extracted, reference, logger):
        raise BuildError(f"{where}: layout of {cell_name} differs from its schematic: " + "; ".join(logger.lines[:8]))


def _comparer(extracted, reference):
    """A comparer that matches the kit's models by name and W and L within the size tolerance."""
    comparer = db.NetlistComparer()
    for model in MODELS:
        left = extracted.device_class_by_name(model)
        right = reference.device_class_by_name(model)
        if left is not None and right is not None:
            comparer.same_device_classes(left, right)
    for netlist in (extracted, reference):
        for device_class in netlist.each_device_class():
            device_class.equal_parameters = db.EqualDeviceParameters(
                db.DeviceClassMOS4Transistor.PARAM_W, SIZE_TOLERANCE, 0.0
            ) + db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_L, SIZE_TOLERANCE, 0.0)
    return comparer


class _Differences(db.GenericNetlistCompareLogger):
    def __init__(self):
        self.lines = []

    def net_mismatch(self, a, b, message=""):
        self.lines.append(f"net {a.expanded_name() if a else '-'} against {b.expanded_name() if b else '-'}")

    def device_mismatch(self, a, b, message=""):
        self.lines.append(f"device {a.expanded_name() if a else '-'} against {b.expanded_name() if b else '-'}")

    def pin_mismatch(self, a, b, message=""):
        self.lines.append(f"pin {a.expanded_name() if a else '-'} against {b.expanded_name() if b else '-'}")

    def circuit_mismatch(self, a, b, message=""):
        self.lines.append(f"circuit {a.name if a else '-'} against {b.name if b else '-'} {message}")

    def device_class_mismatch(self, a, b, message=""):
        self.lines.append(f"device class {a.name if a else '-'} against {b.name if b else '-'}")


def check_against_schematic(layout, cell_name, schematic_path, rules):
    extracted, _ = extract(layout, cell_name, rules)
    reference = read_schematic(schematic_path)
    compare(extracted, reference, cell_name, schematic_path)


# PAIRING

@dataclass(frozen=True)
class Device:
    """A recovered device with the name of its schematic device, and its gate centre in um."""

    name: str
    model: str
    width: float
    length: float
    x: float
    y: float


class _Pairs(_Differences):
    def __init__(self):
        super().__init__()
        self.pairs = []
        self.devices = []

    def match_devices(self, a, b):
        self.pairs.append((a, b))

    # A model that one side never uses is no difference; its devices are reported one by one.
    def device_class_mismatch(self, a, b, message=""):
        pass

    def match_devices_with_different_parameters(self, a, b):
        self.devices.append(f"device {_schematic_name(b)} W/L {_size(b)} is drawn {_size(a)} at {_place(a)}")

    def match_devices_with_different_device_classes(self, a, b):
        self.devices.append(f"device {_schematic_name(b)} of {b.device_class().name} is drawn as {a.device_class().name} at {_place(a)}")

    def device_mismatch(self, a, b, message=""):
        if a is None:
            self.devices.append(f"device {_schematic_name(b)} of the schematic (W/L {_size(b)}) matches no drawn device")
        elif b is None:
            self.devices.append(f"the {a.device_class().name} drawn at {_place(a)} (W/L {_size(a)}) matches no schematic device")
        else:
            self.devices.append(f"device {_schematic_name(b)} is not matched by the one drawn at {_place(a)}")


def _schematic_name(device):
    return f"M{device.name}"


def _size(device):
    return f"{device.parameter('W'):.3f}/{device.parameter('L'):.3f}"


def _place(device):
    return f"x {device.trans.disp.x:.3f} y {device.trans.disp.y:.3f} um"


def pair(extracted, reference, cell_name, where):
    """Each drawn device with the schematic device that it is, as Device records in schematic order.

    Parallel devices are not combined, so that every drawn gate keeps the name of
    one schematic line; a cell whose layout and schematic differ in count,
    connection, type, W or L is refused with the devices named.
    """
    # Compare copies, since the comparer's parameter rules are set on the device classes.
    extracted, reference = extracted.dup(), reference.dup()
    circuit = reference.circuit_by_name(cell_name)
    if circuit is None:
        raise BuildError(f"{where}: has no .subckt {cell_name}")
    if extracted.circuit_by_name(cell_name) is None:
        raise BuildError(f"{where}: the layout has no cell {cell_name}")
    comparer = _comparer(extracted, reference)

    logger = _Pairs()
    matched = comparer.compare(extracted, reference, logger)
    paired = {b.id(): a for a, b in logger.pairs}
    unpaired = [device for device in circuit.each_device() if device.id() not in paired]
    if not matched or unpaired or logger.devices or logger.lines:
        # Name devices before nets; a changed rail can mismatch more nets than the message holds.
        named = logger.devices or [f"device {_schematic_name(device)} has no drawn partner" for device in unpaired]
        lines = named + logger.lines
        raise BuildError(f"{where}: layout of {cell_name} differs from its schematic: " + "; ".join(lines[:8]))

    devices = []
    for device in circuit.each_device():
        drawn = paired[device.id()]
        devices.append(Device(
            name=_schematic_name(device),
            model=drawn.device_class().name,
            width=drawn.parameter("W"),
            length=drawn.parameter("L"),
            x=drawn.trans.disp.x,
            y=drawn.trans.disp.y,
        ))
    return devices
