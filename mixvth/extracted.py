from dataclasses import dataclass
from pathlib import Path

from mixvth.errors import BuildError
from mixvth.files import read_text, spice_lines


@dataclass(frozen=True)
class Transistor:
    """An instance of a kit device in a cell netlist, by its name in the netlist."""

    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str

    @property
    def sourcing(self):
        """Whether the device's channel current flows into the net it drives, as a pfet's does."""
        return "pfet" in self.model

    def probe(self, instance):
        """The ngspice vector of the channel current, with the cell placed as instance.

        The kit wraps each device in a subcircuit whose one MOSFET is named m plus the
        model name, so the current sits two levels down. ngspice gives it positive in
        the device's own sense of conduction, whichever terminal the netlist calls the
        drain, so its sign onto a net follows the device type.
        """
        return f"@m.{instance}.{self.name}.m{self.model}[id]".lower()


def subckt_ports(path, cell, error=BuildError):
    """The ports of a cell's .subckt line, in the netlist's order, or an error of the given class."""
    path = Path(path)
    text = read_text(path, "cell netlist", error)
    for number, line in spice_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            ports = tuple(token for token in tokens[2:] if "=" not in token)
            repeated = sorted({port for port in ports if ports.count(port) > 1})
            if repeated:
                raise error(f"{path}:{number}: subcircuit {cell} names port {' '.join(repeated)} twice")
            return ports
    raise error(f"{path}: has no subcircuit {cell}")


def check_ports(path, cell, found, wanted):
    """Refuse a netlist whose ports are not the cell table's, whatever their order."""
    missing = [port for port in wanted if port not in found]
    extra = [port for port in found if port not in wanted]
    if missing or extra:
        parts = []
        if missing:
            parts.append(f"lacks {' '.join(missing)}")
        if extra:
            parts.append(f"has {' '.join(extra)}, which the cell table does not list")
        raise BuildError(f"{path}: subcircuit {cell} " + " and ".join(parts))


def transistors_on(path, cell, net):
    """The kit devices of a cell whose drain or source is the net.

    Capacitors on the net are passed over. Any other element there is refused, because
    its current would be missed.
    """
    path = Path(path)
    text = read_text(path, "cell netlist")
    inside, found = False, []
    for number, line in spice_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or net not in tokens[1:] or head.startswith("c"):
            continue
        positional = [token for token in tokens if "=" not in token]
        model = positional[5] if len(positional) == 6 else ""
        if not (head.startswith("x") and model.startswith("sky130_fd_pr__") and ("nfet" in model or "pfet" in model)):
            raise BuildError(f"{path}:{number}: {tokens[0]} on {net} is no instance of a kit transistor")
        device = Transistor(*positional)
        if net in (device.drain, device.source):
            found.append(device)
    if not found:
        raise BuildError(f"{path}: no transistor of {cell} has its drain or source on {net}")
    return tuple(found)
