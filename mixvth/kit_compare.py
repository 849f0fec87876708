import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from mixvth import arcs as arc_plan
from mixvth import characterise
from mixvth.errors import BuildError
from mixvth.files import read_text, spice_lines
from mixvth.library import ROOT

LIBRARY = "mv272"
KINDS = ("nfet", "pfet")

# Bounds of issue 9
AREA_RATIO = 1.25
SPREAD = 1.15

# Point of the delay comparison
CORNER = "tt_027C_1v80"
SLEW_NS = 0.05
LOAD_PF = 0.010
DELAY_PIN = "A"


@dataclass(frozen=True)
class Pair:
    """One of our cells, the kit cell it is held to, and the output compared."""

    ours: str
    kit: str
    output: str
    wiring: bool = False
    timing: bool = False

    @property
    def label(self):
        return self.ours.split("__")[-1]


PAIRS = (
    Pair("mv272__INV_1", "sky130_fd_sc_hd__inv_1", "Y"),
    Pair("mv272__AND2_MT", "sky130_fd_sc_hd__and2_1", "X"),
    Pair("mv272__MUX2_TG", "sky130_fd_sc_hd__mux2_1", "X"),
    Pair("mv272__EBUFN_2", "sky130_fd_sc_hd__ebufn_2", "Z", wiring=True, timing=True),
)


# NETLISTS

@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    source: str
    drain_area: float
    source_area: float


@dataclass(frozen=True)
class Netlist:
    """The devices and wiring capacitance of a flat netlist that signoff extract wrote."""

    path: Path
    cell: str
    ports: tuple
    devices: tuple
    wiring_fF: float


def _number(where, name, shown):
    # Take plain numbers only. Magic writes areas in um2 and capacitances in farads
    # without a suffix, and a suffix would change the unit unnoticed.
    if not characterise.NUMBER.match(shown):
        raise BuildError(f"{where}: {name} = {shown} is no plain number")
    value = float(shown)
    if value < 0:
        raise BuildError(f"{where}: {name} = {shown} is negative")
    return value


def _device(where, tokens):
    positional = [token for token in tokens if "=" not in token]
    parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
    kind = None
    if len(positional) == 6:
        kind = next((kind for kind in KINDS if kind in positional[5].lower()), None)
    if kind is None:
        raise BuildError(f"{where}: {tokens[0]} is no four-terminal nfet or pfet")
    for name in ("ad", "as"):
        if name not in parameters:
            raise BuildError(f"{where}: {tokens[0]} has no {name}")
    device, drain, _, source, _, _ = positional
    return Device(device, kind, drain, source,
                  _number(where, f"{device} ad", parameters["ad"]), _number(where, f"{device} as", parameters["as"]))


def read_netlist(path, cell):
    """Devices and summed wiring capacitance of the one subcircuit of an extracted netlist."""
    path = Path(path)
    text = read_text(path, "extracted netlist")

    ports, devices, capacitances = None, [], []
    ended = False
    for number, line in spice_lines(text):
        where = f"{path}:{number}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise BuildError(f"{where}: a second subcircuit; the extracted netlist must be flat")
            if len(tokens) < 2 or tokens[1] != cell:
                raise BuildError(f"{where}: subcircuit {' '.join(tokens[1:2])} is not {cell}")
            ports = tuple(tokens[2:])
        elif head == ".ends":
            ended = True
        elif head == ".end":
            continue
        elif ports is None or ended:
            raise BuildError(f"{where}: {tokens[0]} is outside the subcircuit")
        elif head.startswith("x"):
            devices.append(_device(where, tokens))
        elif head.startswith("cw"):
            if len(tokens) != 4:
                raise BuildError(f"{where}: {tokens[0]} is no two-node capacitance")
            capacitances.append(_number(where, tokens[0], tokens[3]))
        else:
            raise BuildError(f"{where}: {tokens[0]} is neither a transistor nor a wiring capacitance")
    if ports is None:
        raise BuildError(f"{path}: has no subcircuit {cell}")
    if not ended:
        raise BuildError(f"{path}: subcircuit {cell} has no .ends")

    # Sum exactly, so that the same capacitances in another order give the same total
    return Netlist(path, cell, ports, tuple(devices), math.fsum(capacitances) * 1e15)


def diffusion(netlist, net):
    """Diffusion area on a net in um2 by kind, the drains and sources of every device that touch it."""
    if net not in netlist.ports:
        raise BuildError(f"{netlist.path}: {net} is no port of {netlist.cell}")
    areas = {}
    for kind in KINDS:
        parts = [device.drain_area for device in netlist.devices if device.kind == kind and device.drain == net]
        parts += [device.source_area for device in netlist.devices if device.kind == kind and device.source == net]
        if not parts:
            raise BuildError(f"{netlist.path}: {net} touches no {kind} drain or source")
        areas[kind] = math.fsum(parts)

        # Refuse a zero area. Ours would meet any bound with a ratio of 0, and the kit's would divide by 0.
        if areas[kind] == 0:
            raise BuildError(f"{netlist.path}: {net} has no {kind} diffusion area; ad and as are 0 on each of its "
                             f"{kind} drains and sources")
    return areas


# DELAYS

def one_point_deck(cell, netlist, entry, corner, max_step_ps):
    """A characteriser deck of one cell on a grid of one slew and one load."""
    settings = characterise.Settings((corner,), corner.name, (SLEW_NS,), (LOAD_PF,), (0, 0), max_step_ps)
    return characterise.Deck(cell, netlist, entry, corner.process, (corner,), settings, (LOAD_PF,))


def edge_delays(cell, netlist, entry, output, corner, max_step_ps, folder):
    """Rise and fall delay in ns from DELAY_PIN to the output, with the output enabled, and the session's time."""
    # The deck wires the cell by port name and stops on ports that the cell table lacks
    deck = one_point_deck(cell, netlist, entry, corner, max_step_ps)
    session = characterise.Session(cell, corner.process, Path(folder), deck)
    (figures,), seconds = characterise.run_session(session)

    found = [index for index, arc in enumerate(deck.arcs)
             if arc.pin == DELAY_PIN and arc.output == output and arc.kind == arc_plan.COMBINATIONAL]
    if len(found) != 1:
        raise BuildError(f"{cell}: {len(found)} arcs from {DELAY_PIN} to {output}, not one")
    delays = []
    for edge in ("rise", "fall"):
        table = figures.tables.get((found[0], edge))
        if table is None or table["delay"][0][0] is None:
            raise BuildError(f"{session.folder}: no {edge} delay from {DELAY_PIN} to {output}")
        delays.append(table["delay"][0][0])
    return tuple(delays), seconds


# BOUNDS

@dataclass(frozen=True)
class Row:
    """One figure, ours and the kit's, and the value held to its upper limit."""

    figure: str
    ours: float | None = None
    kit: float | None = None
    checked: float | None = None
    limit: float | None = None
    digits: int = 3
    error: str | None = None

    @property
    def passed(self):
        return self.error is None and self.checked <= self.limit


def layout_rows(pair, ours_path, kit_path):
    """Diffusion on the output net and, where the pair asks, wiring capacitance."""
    figures = [f"{pair.label} {pair.output} {kind} diffusion (um2)" for kind in KINDS]
    if pair.wiring:
        figures.append(f"{pair.label} wiring capacitance (fF)")
    try:
        ours = read_netlist(ours_path, pair.ours)
        kit = read_netlist(kit_path, pair.kit)
        ours_areas, kit_areas = diffusion(ours, pair.output), diffusion(kit, pair.output)
    except BuildError as error:
        return [Row(figure, error=str(error)) for figure in figures]

    rows = []
    for figure, kind in zip(figures, KINDS):
        ratio = ours_areas[kind] / kit_areas[kind]
        rows.append(Row(figure, ours_areas[kind], kit_areas[kind], ratio, AREA_RATIO, 4))
    if pair.wiring:
        rows.append(Row(figures[-1], ours.wiring_fF, kit.wiring_fF, ours.wiring_fF, kit.wiring_fF))
    return rows


def spread(cell, rise, fall):
    """The slower edge over the faster, taken only where both delays are positive."""
    if not (rise > 0 and fall > 0):
        raise BuildError(f"{cell}: rise delay {rise * 1e3:g} ps and fall delay {fall * 1e3:g} ps are not both "
                         f"positive, so no slower-over-faster ratio is taken")
    return max(rise, fall) / min(rise, fall)


def timing_rows(pair, ours, kit):
    """Delay rows from two (rise, fall) pairs in ns, either of which may be an error message."""
    figures = [f"{pair.label} {DELAY_PIN} to {pair.output} {edge} delay (ps)" for edge in ("rise", "fall")]
    rows = []
    for index, figure in enumerate(figures):
        failure = next((found for found in (ours, kit) if isinstance(found, str)), None)
        if failure is not None:
            rows.append(Row(figure, error=failure))
            continue
        rows.append(Row(figure, ours[index] * 1e3, kit[index] * 1e3, ours[index] * 1e3, kit[index] * 1e3, 1))

    figure = f"{pair.label} {DELAY_PIN} to {pair.output} slower over faster edge"
    if isinstance(ours, str):
        rows.append(Row(figure, error=ours))
        return rows
    try:
        ours_spread = spread(pair.ours, *ours)
        kit_spread = None if isinstance(kit, str) else spread(pair.kit, *kit)
    except BuildError as error:
        rows.append(Row(figure, error=str(error)))
        return rows
    rows.append(Row(figure, ours_spread, kit_spread, ours_spread, SPREAD, 4))
    return rows


# OPEN BOUNDS

def key(row, library):
    """The row's key in signoff/pending, as kit:LIB:FIGURE with the unit dropped."""
    figure = re.sub(r"\s*\(.*\)$", "", row.figure)
    return f"kit:{library}:" + "_".join(figure.split())


def pending_keys(path):
    lines = read_text(path, "pending list").splitlines()
    return {line.split()[0] for line in lines if line.strip() and not line.strip().startswith("#")}


def verdict(rows, library, listed):
    """Problems of the rows against signoff/pending, as messages.

    A figure that could not be measured is a problem even where its row is listed,
    since the list holds bounds that were measured and not met.
    """
    problems = []
    names = set()
    for row in rows:
        name = key(row, library)
        names.add(name)
        if row.error is not None:
            problems.append(f"{name} could not be measured: {row.error}")
        elif not row.passed and name not in listed:
            problems.append(f"{name} fails and is not in signoff/pending")
        elif row.passed and name in listed:
            problems.append(f"{name} passes; remove its row from signoff/pending")
    for name in sorted(listed):
        if name.startswith(f"kit:{library}:") and name not in names:
            problems.append(f"{name} is in signoff/pending, but kit-compare has no such bound")
    return problems


# REPORT

def _shown(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def report_text(rows, heading):
    """A plain table of every figure and its verdict, with the reason of each figure that could not be had."""
    table = [("figure", "ours", "kit", "checked", "at most", "verdict")]
    for row in rows:
        table.append((row.figure, _shown(row.ours, row.digits), _shown(row.kit, row.digits),
                      _shown(row.checked, row.digits), _shown(row.limit, row.digits),
                      "pass" if row.passed else "FAIL"))
    widths = [max(len(line[column]) for line in table) for column in range(len(table[0]))]
    lines = list(heading) + [""]
    for line in table:
        cells = [line[0].ljust(widths[0])] + [text.rjust(width) for text, width in zip(line[1:], widths[1:])]
        lines.append("  ".join(cells).rstrip())

    failed = [row for row in rows if not row.passed]
    lines += ["", f"{len(rows) - len(failed)} of {len(rows)} bounds pass."]
    errors = [row for row in rows if row.error is not None]
    if errors:
        lines += ["", "Figures that could not be measured:"]
        lines += [f"- {row.figure}: {row.error}" for row in errors]
    return "\n".join(lines) + "\n"


def commit():
    """The checked-out commit, marked where the working tree differs from it."""
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty=, with local changes"],
                               cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown (git not found)"
    return found.stdout.strip() if found.returncode == 0 else "unknown (not a git checkout)"


# COMPARISON

def compare(library, settings, extracted, out, command, report=print):
    """Every bound of issue 9 on the netlists in extracted; the rows and the written report."""
    extracted, out = Path(extracted), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "report.txt"
    path.unlink(missing_ok=True)

    corner = next((corner for corner in settings.corners if corner.name == CORNER), None)
    if corner is None:
        raise BuildError(f"{library.name} has no corner {CORNER}")
    rows = []
    for pair in PAIRS:
        rows += layout_rows(pair, extracted / f"{pair.ours}.spice", extracted / f"{pair.kit}.spice")

    for pair in (pair for pair in PAIRS if pair.timing):
        entry = next(entry for cell, entry in library.cells.items() if library.cell_name(cell) == pair.ours)
        found = []
        for cell in (pair.ours, pair.kit):
            try:
                delays, seconds = edge_delays(cell, extracted / f"{cell}.spice", entry, pair.output, corner,
                                              settings.max_step_ps, out / f"{cell}__{corner.process}")
                report(f"kit-compare {cell} {corner.name}: {seconds:.1f} s")
                found.append(delays)
            except BuildError as error:
                found.append(str(error))
        rows += timing_rows(pair, *found)

    heading = [
        f"Issue 9 comparison of {library.name} with the kit's cells",
        f"Command: {command}",
        f"Commit: {commit()}",
        f"Netlists: {extracted}",
        f"Delays at {corner.name}, {SLEW_NS * 1e3:g} ps input slew (20 to 80 %) and {LOAD_PF * 1e3:g} fF load, "
        f"with the output enabled",
    ]
    text = report_text(rows, heading)
    path.write_text(text)
    return rows, path, text
