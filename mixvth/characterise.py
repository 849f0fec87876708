import math
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from mixvth import arcs as arc_plan
from mixvth import liberty_writer
from mixvth.errors import BuildError
from mixvth.extracted import check_ports, subckt_ports, transistors_on
from mixvth.files import read_text, read_toml
from mixvth.rules import kit_models

SLEW_LOW, SLEW_HIGH = 0.2, 0.8
START_NS = 0.05

# Each edge gets the ramp and this long to settle, so that its supply charge is all in.
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 60.0

# A disabled output is driven through 1 kohm to measure its capacitance.
FORCE_SIEMENS = 1e-3

# A disable is timed on the channel current of the devices on the output. From one
# period before the edge, a stiff source holds the enabled output a tenth of the
# supply off its rail, and the delay runs until that current has fallen to a tenth
# of its held value. An enabled driver keeps its current, so it never meets this.
HOLD_SIEMENS = 0.1
HOLD_SHARE = 0.1
HOLD_RAMP_NS = 0.1
RELEASE_SHARE = 0.1
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
RESULT = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)
JOB = re.compile(r"^job c(\d+)j(\d+)\s*$")
TIMESTEP = re.compile(r"timestep too small", re.IGNORECASE)
ABORTED = re.compile(r"simulation\(s\) aborted|analysis aborted", re.IGNORECASE)

# A run that stops on "Timestep too small" is run again at half the step, this often
RETRIES = 2
TEMPERATURE_TOLERANCE = 0.01
SUPPLY_TOLERANCE = 1e-3


# SETTINGS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Settings:
    corners: tuple
    typical: str
    slews: tuple
    loads: tuple
    specify_point: tuple
    max_step_ps: float


def _numbers(path, key, value, count=None):
    if not isinstance(value, list) or not value or not all(
        isinstance(item, (int, float)) and not isinstance(item, bool) and item > 0 for item in value
    ):
        raise BuildError(f"{path}: [characterise] {key} must be a list of positive numbers")
    if list(value) != sorted(set(value)):
        raise BuildError(f"{path}: [characterise] {key} must rise strictly")
    if count is not None and len(value) != count:
        raise BuildError(f"{path}: [characterise] {key} has {len(value)} entries, not {count}")
    return tuple(float(item) for item in value)


def load_corners(path):
    raw = read_toml(path, "limits")
    corners = []
    for entry in raw.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise BuildError(f"{path}: a [[corner]] lacks a name, process, vdd or temp") from None

        # A second corner of one name would overwrite the first one's Liberty file
        if corner.name in [other.name for other in corners]:
            raise BuildError(f"{path}: corner {corner.name} is given twice")
        if not (math.isfinite(corner.vdd) and corner.vdd > 0):
            raise BuildError(f"{path}: corner {corner.name}: vdd {entry['vdd']} is not a positive supply")
        if not math.isfinite(corner.temp):
            raise BuildError(f"{path}: corner {corner.name}: temp {entry['temp']} is not a finite temperature")
        corners.append(corner)
    if not corners:
        raise BuildError(f"{path}: has no [[corner]]")
    return tuple(corners)


def load_settings(library):
    """Grid and corners of a library, from its template and its signoff limits."""
    path = library.frame.path
    section = read_toml(path, "template").get("characterise")
    if not isinstance(section, dict):
        raise BuildError(f"{path}: has no [characterise] section")
    for key in ("typical", "slews", "loads", "specify_point", "max_step_ps"):
        if key not in section:
            raise BuildError(f"{path}: [characterise] has no {key}")
    slews = _numbers(path, "slews", section["slews"])
    loads = _numbers(path, "loads", section["loads"], len(slews))
    point = section["specify_point"]
    if (not isinstance(point, list) or len(point) != 2
            or not all(type(index) is int and 0 <= index < len(slews) for index in point)):
        raise BuildError(f"{path}: [characterise] specify_point must be two grid indices")
    step = section["max_step_ps"]
    if isinstance(step, bool) or not isinstance(step, (int, float)) or step <= 0:
        raise BuildError(f"{path}: [characterise] max_step_ps must be a positive number")

    corners = load_corners(library.root / "signoff" / f"{library.name}.limits.toml")
    if section["typical"] not in [corner.name for corner in corners]:
        raise BuildError(f"{path}: [characterise] typical {section['typical']} is no corner of {library.name}")
    return Settings(corners, section["typical"], slews, loads, tuple(point), float(step))


# JOBS

@dataclass(frozen=True)
class Job:
    """One transient or operating point of a session."""

    kind: str
    run: arc_plan.Run | None = None
    slew: int = 0
    load: int = 0
    output: str | None = None


def jobs_of(entry, grid_size):
    """The arcs of a cell and every simulation that measures them, in deck order."""
    arcs = arc_plan.plan(entry)
    jobs = []
    for run in arc_plan.runs(entry, arcs):
        jobs += [Job("timing", run, slew, load) for slew in range(grid_size) for load in range(grid_size)]

    middle = grid_size // 2
    spacer = entry.get("spacer", {})
    for pin in entry["inputs"]:
        events = (arc_plan.Event(pin, 1, edge="rise"), arc_plan.Event(pin, 0, edge="fall"))
        start = tuple(dict(spacer, **{pin: 0}).items())
        jobs.append(Job("capacitance", arc_plan.Run(start, events), middle, 0))

        quiet = arc_plan.quiet_side(entry, pin)
        if quiet is not None:
            run = arc_plan.Run(tuple(dict(quiet, **{pin: 0}).items()), events)
            jobs += [Job("input_energy", run, slew, 0) for slew in range(grid_size)]

    for output in entry.get("three_state", {}):
        events = (arc_plan.Event(output, 1, edge="rise"), arc_plan.Event(output, 0, edge="fall"))
        run = arc_plan.Run(arc_plan.disabled_vector(entry, output), events)
        jobs.append(Job("output_capacitance", run, middle, 0, output))

    for vector in arc_plan.vectors(entry["inputs"]):
        jobs.append(Job("leakage", arc_plan.Run(tuple(vector.items()), ())))
    return arcs, jobs


# DECK

def ramp_ns(slew_ns):
    """Full swing of a straight ramp whose 20 to 80 % time is the slew."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def period_ns(slew_ns, load_pf):
    return ramp_ns(slew_ns) + SETTLE_NS + SETTLE_NS_PER_PF * load_pf


def event_times(job, slew_ns, load_pf):
    period = period_ns(slew_ns, load_pf)
    return [START_NS + index * period for index in range(len(job.run.events))]


def _node(pin):
    return pin.lower()


def _pwl(points):
    return "[ " + " ".join(f"{time:.6g}n {value:.6g}" for time, value in points) + " ]"


def _waveforms(job, pins, vdd, slew_ns, load_pf):
    """PWL points of every driven pin over the job's events."""
    levels = job.run.levels()
    ramp = ramp_ns(slew_ns)
    points = {pin: [(0.0, levels.get(pin, 0) * vdd)] for pin in pins}
    for time, event in zip(event_times(job, slew_ns, load_pf), job.run.events):
        if event.pin not in points:
            continue
        old = points[event.pin][-1][1]

        # An event that keeps its level adds no breakpoint
        if old == event.level * vdd:
            continue
        points[event.pin] += [(time, old), (time + ramp, event.level * vdd)]
    stop = stop_ns(job, slew_ns, load_pf)
    for pin in pins:
        points[pin].append((stop, points[pin][-1][1]))
    return points


def stop_ns(job, slew_ns, load_pf):
    return START_NS + len(job.run.events) * period_ns(slew_ns, load_pf)


def name_of(corner_index, job_index, event_index=None, what=None):
    """The printed name of a figure, as ngspice spells it in the log (lower case)."""
    event = "" if event_index is None else f"e{event_index}"
    suffix = "" if what is None else f"_{what}"
    return f"c{corner_index}j{job_index}{event}{suffix}"


class Deck:
    """An ngspice session of one cell at one process, and the figures it prints."""

    def __init__(self, cell, netlist, entry, process, corners, settings, loads):
        self.cell = cell
        self.entry = entry
        self.process = process
        self.corners = corners
        self.settings = settings
        self.loads = loads
        self.arcs, self.jobs = jobs_of(entry, len(settings.slews))
        self.netlist = Path(netlist)
        self.expected = {}
        self.steps = {}
        self._releases = {}

    def release(self, output):
        """Probes and signed sum of the channel current that the output's devices drive into it."""
        if output not in self._releases:
            devices = transistors_on(self.netlist, self.cell, output)
            probes = [device.probe("xcell") for device in devices]
            terms = [("" if device.sourcing else "-") + probe for device, probe in zip(devices, probes)]
            self._releases[output] = (probes, "(" + " + ".join(terms) + ")")
        return self._releases[output]

    def _supply_names(self, corner, prefix):
        self.expected[f"{prefix}_t"] = ("temp", corner.temp)
        self.expected[f"{prefix}_v"] = ("vdd", corner.vdd)

    def text(self, only=None, steps=None):
        """The deck of every job, or of the (corner, job) pairs in only, each at its share of the step in steps."""
        self.expected = {}
        self.steps = steps or {}
        entry = self.entry
        inputs = entry["inputs"]
        outputs = entry["outputs"]
        three_state = list(entry.get("three_state", {}))
        models = kit_models()
        first = self.corners[0]
        lines = [
            f"* {self.cell} at process {self.process}, written by mixvth characterise",
            f'.lib "{models}" {self.process}',
            f'.include "{self.netlist.resolve()}"',
            f"vvpwr vpwr 0 {first.vdd}",
            f"vvpb vpb 0 {first.vdd}",
            "vvgnd vgnd 0 0",
            "vvnb vnb 0 0",
        ]
        lines += [f"vin_{_node(pin)} {_node(pin)} 0 pwl(0 0 1 0)" for pin in inputs]
        # Wire by name, in the netlist's own port order
        ports = subckt_ports(self.netlist, self.cell)
        check_ports(self.netlist, self.cell, ports, entry["ports"])
        lines.append("xcell " + " ".join(_node(port) for port in ports) + f" {self.cell}")
        for output in outputs:
            lines.append(f"cload_{_node(output)} {_node(output)} 0 1f")
        for output in three_state:
            node = _node(output)
            lines += [
                f"bforce_{node} {node} 0 i = v(force_gate_{node}) * {FORCE_SIEMENS} * (v({node}) - v(force_level_{node}))",
                f"bforce_meter_{node} force_meter_{node} 0 v = v(force_gate_{node}) * {FORCE_SIEMENS} * (v({node}) - v(force_level_{node}))",
                f"vforce_gate_{node} force_gate_{node} 0 0",
                f"vforce_level_{node} force_level_{node} 0 pwl(0 0 1 0)",
                f"bhold_{node} {node} 0 i = v(hold_gate_{node}) * {HOLD_SIEMENS:g} * (v({node}) - v(hold_level_{node}))",
                f"vhold_gate_{node} hold_gate_{node} 0 pwl(0 0 1 0)",
                f"vhold_level_{node} hold_level_{node} 0 pwl(0 0 1 0)",
            ]
        # The simulator's own temperature, which the log reader holds to the corner
        lines += [
            "btemp sensed_temp 0 v = temper",
            ".control",
            "set num_threads=1",
            "option noinit",
        ]
        probes = [probe for output in three_state for probe in self.release(output)[0]]
        if probes:
            lines.append("save all " + " ".join(probes))
        for corner_index, corner in enumerate(self.corners):
            lines += [
                f"echo corner {corner.name}",
                f"option temp={corner.temp:g}",
                f"alter vvpwr dc={corner.vdd:g}",
                f"alter vvpb dc={corner.vdd:g}",
            ]
            for job_index, job in enumerate(self.jobs):
                if only is None or (corner_index, job_index) in only:
                    lines.append(f"echo job {name_of(corner_index, job_index)}")
                    lines += self._job(corner_index, corner, job_index, job)
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def _job(self, corner_index, corner, job_index, job):
        entry = self.entry
        vdd = corner.vdd
        prefix = name_of(corner_index, job_index)
        self._supply_names(corner, prefix)
        three_state = list(entry.get("three_state", {}))

        if job.kind == "leakage":
            lines = [f"alter @vin_{_node(pin)}[pwl] = [ 0 {level * vdd:g} 1 {level * vdd:g} ]" for pin, level in job.run.start]
            for output in three_state:
                node = _node(output)
                lines += [f"alter vforce_gate_{node} dc=0", f"alter @vhold_gate_{node}[pwl] = [ 0 0 1 0 ]"]
            lines += [
                "op",
                f"let {prefix}_t = v(sensed_temp)",
                f"let {prefix}_v = v(vpwr)",
                f"let {prefix}_i = i(vvpwr)",
                f"let {prefix}_b = i(vvpb)",
                f"print {prefix}_t {prefix}_v {prefix}_i {prefix}_b",
                "destroy all",
            ]
            self.expected[f"{prefix}_i"] = ("value", None)
            self.expected[f"{prefix}_b"] = ("value", None)
            return lines

        slew = self.settings.slews[job.slew]
        load = self.loads[job.load] if job.kind != "output_capacitance" else 0.0
        times = event_times(job, slew, load)
        stop = stop_ns(job, slew, load)
        ramp = ramp_ns(slew)
        period = period_ns(slew, load)
        waveforms = _waveforms(job, entry["inputs"], vdd, slew, load)
        lines = [f"alter @vin_{_node(pin)}[pwl] = {_pwl(points)}" for pin, points in waveforms.items()]
        for output in entry["outputs"]:
            # ngspice reads 1e-06p as 1e-06; give farads.
            lines.append(f"alter cload_{_node(output)} = {max(load * 1e-12, 1e-18):.6g}")

        for output in three_state:
            node = _node(output)
            forced = job.kind == "output_capacitance" and job.output == output
            lines.append(f"alter vforce_gate_{node} dc={1 if forced else 0}")
            if forced:
                points = _waveforms(job, [output], vdd, slew, load)[output]
                lines.append(f"alter @vforce_level_{node}[pwl] = {_pwl(points)}")
            gate, level = [(0.0, 0.0)], [(0.0, 0.0)]
            for time, event in zip(times, job.run.events):
                if event.measure == "hold" and event.arc.output == output:
                    rail = vdd if event.edge == "fall" else 0.0
                    held = rail - HOLD_SHARE * vdd if event.edge == "fall" else rail + HOLD_SHARE * vdd
                    gate += [(time, 0.0), (time + HOLD_RAMP_NS, 1.0)]
                    level += [(time, rail), (time + HOLD_RAMP_NS, rail), (time + 2 * HOLD_RAMP_NS, held)]
            gate.append((stop, gate[-1][1]))
            level.append((stop, level[-1][1]))
            lines.append(f"alter @vhold_gate_{node}[pwl] = {_pwl(gate)}")
            lines.append(f"alter @vhold_level_{node}[pwl] = {_pwl(level)}")

        step = self.settings.max_step_ps * self.steps.get((corner_index, job_index), 1.0)
        lines += [
            f"tran {step / 2:g}p {stop:.6g}n 0 {step:g}p",
            f"meas tran {prefix}_t avg v(sensed_temp)",
            f"meas tran {prefix}_v avg v(vpwr)",
        ]
        for event_index, (time, event) in enumerate(zip(times, job.run.events)):
            name = name_of(corner_index, job_index, event_index)
            window = f"from={time:.6g}n to={time + period:.6g}n"
            direction = "rise" if event.level else "fall"
            if job.kind in ("timing", "input_energy") and event.measure in ("energy", "both"):
                lines += [f"meas tran {name}_q integ i(vvpwr) {window}", f"meas tran {name}_w integ i(vvpb) {window}"]
                self.expected[f"{name}_q"] = ("value", None)
                self.expected[f"{name}_w"] = ("value", None)
            if job.kind == "capacitance":
                lines.append(f"meas tran {name}_p integ i(vin_{_node(event.pin)}) {window}")
                self.expected[f"{name}_p"] = ("value", None)
            if job.kind == "output_capacitance":
                lines.append(f"meas tran {name}_p integ v(force_meter_{_node(event.pin)}) {window}")
                self.expected[f"{name}_p"] = ("value", None)
            if job.kind != "timing" or event.measure not in ("timing", "both"):
                continue

            pin, out = _node(event.pin), _node(event.arc.output)
            half = vdd / 2
            trigger = f"trig v({pin}) val={half:g} {direction}=1 td={time:.6g}n"
            if event.arc.kind == arc_plan.DISABLE:
                current = self.release(event.arc.output)[1]
                lines += [
                    f"let {name}_c = {current}",
                    f"meas tran {name}_h find {name}_c at={time:.6g}n",
                    f"let {name}_r = {name}_c / {name}_h",
                    f"meas tran {name}_d {trigger} targ {name}_r val={RELEASE_SHARE:g} fall=1 td={time:.6g}n",
                ]
                self.expected[f"{name}_h"] = ("value", None)
                self.expected[f"{name}_d"] = ("value", None)
                continue
            low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
            first, last = (low, high) if event.edge == "rise" else (high, low)
            lines += [
                f"meas tran {name}_d {trigger} targ v({out}) val={half:g} {event.edge}=1 td={time:.6g}n",
                f"meas tran {name}_s trig v({out}) val={first:g} {event.edge}=1 td={time:.6g}n "
                f"targ v({out}) val={last:g} {event.edge}=1 td={time:.6g}n",
            ]
            self.expected[f"{name}_d"] = ("value", None)
            self.expected[f"{name}_s"] = ("value", None)
        lines.append("destroy all")
        return lines


# LOG READER

class Aborted(BuildError):
    """Runs of a session that ngspice stopped, as (corner, job) pairs."""

    def __init__(self, message, jobs):
        super().__init__(message)
        self.jobs = jobs


def stopped_runs(text, where):
    """The runs that ngspice stopped, as (corner, job) pairs with the reason of each."""
    job, found = None, {}
    for line in text.splitlines():
        marker = JOB.match(line.strip())
        if marker:
            job = (int(marker.group(1)), int(marker.group(2)))
        elif TIMESTEP.search(line) or ABORTED.search(line):
            if job is None:
                raise BuildError(f"{where}: ngspice stopped a run before the first job: {line.strip()}")
            reason = "Timestep too small" if TIMESTEP.search(line) else "aborted"
            if found.get(job) != "Timestep too small":
                found[job] = reason
    return found


def _stopped_message(where, stopped):
    named = ", ".join(f"{name_of(*job)} ({reason})" for job, reason in sorted(stopped.items()))
    return f"{where}: ngspice stopped {len(stopped)} run(s): {named}"


def read_log(text, expected, where, skip=()):
    """Figures of a session log; each expected figure once, and temperature and supply as the corner.

    The lines of the (corner, job) pairs in skip are passed over, and so are their figures.
    """
    if not text.strip():
        raise BuildError(f"{where}: the log is empty")
    stopped = {job: reason for job, reason in stopped_runs(text, where).items() if job not in skip}
    if stopped:
        raise Aborted(_stopped_message(where, stopped), tuple(sorted(stopped)))
    skipped = {name_of(*job) for job in skip}
    expected = {name: spec for name, spec in expected.items() if _job_name(name) not in skipped}
    values, job = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        marker = JOB.match(line.strip())
        if marker:
            job = (int(marker.group(1)), int(marker.group(2)))
        if job in skip:
            continue
        if ERROR.search(line):
            raise BuildError(f"{where}:{number}: ngspice error: {line.strip()}")
        match = RESULT.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, shown = match.groups()
        if name in values:
            raise BuildError(f"{where}:{number}: {name} is printed twice")
        if not NUMBER.match(shown):
            raise BuildError(f"{where}:{number}: {name} = {shown} is no number")
        if not math.isfinite(float(shown)):
            raise BuildError(f"{where}:{number}: {name} = {shown} is not finite")
        values[name] = float(shown)

    for name, (kind, wanted) in expected.items():
        if name not in values:
            raise BuildError(f"{where}: measurement {name} is missing")
        if kind == "temp" and abs(values[name] - wanted) > TEMPERATURE_TOLERANCE:
            raise BuildError(f"{where}: {name}: simulated at {values[name]:g} C, not the corner's {wanted:g} C")
        if kind == "vdd" and abs(values[name] - wanted) > SUPPLY_TOLERANCE:
            raise BuildError(f"{where}: {name}: supply {values[name]:g} V, not the corner's {wanted:g} V")
    return values


def _job_name(name):
    return re.match(r"c\d+j\d+", name).group(0)


# FIGURES

@dataclass
class Figures:
    """What one cell measured at one corner, in Liberty units (ns, pF, pJ, nW)."""

    cell: str
    entry: dict
    corner: Corner
    arcs: list
    loads: tuple
    tables: dict = field(default_factory=dict)
    input_energy: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    output_capacitance: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)


def _after(run, count):
    levels = run.levels()
    for event in run.events[:count + 1]:
        levels[event.pin] = event.level
    return levels


def _vector(entry, levels):
    return tuple((pin, levels[pin]) for pin in entry["inputs"])


def figures(deck, values, corner_index):
    """Tables of one corner from a session's figures, each arc at its slowest side state."""
    corner = deck.corners[corner_index]
    entry, vdd = deck.entry, corner.vdd
    result = Figures(deck.cell, entry, corner, deck.arcs, deck.loads)
    size = len(deck.settings.slews)

    def value(job_index, what, event_index=None):
        return values[name_of(corner_index, job_index, event_index, what)]

    for job_index, job in enumerate(deck.jobs):
        if job.kind == "leakage":
            current = value(job_index, "i") + value(job_index, "b")
            result.leakage[_vector(entry, job.run.levels())] = -vdd * current * 1e9

    timing, energies = {}, {}
    for job_index, job in enumerate(deck.jobs):
        if job.kind not in ("timing", "input_energy", "capacitance", "output_capacitance"):
            continue
        slew = deck.settings.slews[job.slew]
        load = deck.loads[job.load] if job.kind != "output_capacitance" else 0.0
        period = period_ns(slew, load) * 1e-9
        for event_index, event in enumerate(job.run.events):
            if job.kind in ("capacitance", "output_capacitance"):
                charge = -value(job_index, "p", event_index)
                farad = charge / vdd if event.level else -charge / vdd
                table = result.capacitance if job.kind == "capacitance" else result.output_capacitance
                table.setdefault(event.pin, {})[event.edge] = farad * 1e12
                continue
            if event.measure in ("none", "hold"):
                continue

            energy = None
            if event.measure in ("energy", "both"):
                charge = -(value(job_index, "q", event_index) + value(job_index, "w", event_index))
                leak = result.leakage[_vector(entry, _after(job.run, event_index))] * 1e-9
                joule = vdd * charge - leak * period
                charges_load = event.arc is not None and event.edge == "rise" and event.arc.kind != arc_plan.DISABLE
                if charges_load:
                    joule -= load * 1e-12 * vdd * vdd
                energy = joule * 1e12
            if job.kind == "input_energy":
                table = result.input_energy.setdefault(event.pin, {"side": None, "rise": [None] * size, "fall": [None] * size})
                table["side"] = tuple((pin, level) for pin, level in job.run.start if pin != event.pin)
                table[event.edge][job.slew] = energy
                continue

            arc_index = deck.arcs.index(event.arc)
            key = (arc_index, event.edge, job.slew, job.load)
            if energy is not None:
                energies.setdefault(key, []).append(energy)
            if event.measure in ("timing", "both"):
                where = (f"{deck.cell} at {corner.name}: {event.arc.pin} to {event.arc.output} "
                         f"({event.arc.kind}) {event.edge}, slew {slew:g} ns, load {load:g} pF")
                delay = value(job_index, "d", event_index) * 1e9

                # A delay may be negative at a slow input, but never before the input moves.
                if delay < -ramp_ns(slew) / 2:
                    raise BuildError(f"{where}: delay {delay:g} ns is earlier than the input starts to move, "
                                     f"{ramp_ns(slew) / 2:g} ns before its midpoint")
                if event.arc.kind == arc_plan.DISABLE:
                    transition = None
                    held = value(job_index, "h", event_index)
                    if not (held > 0 if event.edge == "fall" else held < 0):
                        raise BuildError(f"{where}: the output devices drive {held:g} A into the held output, "
                                         f"which is not the sense of a driver at its {event.edge} start")
                else:
                    transition = value(job_index, "s", event_index) * 1e9
                    if transition <= 0:
                        raise BuildError(f"{where}: transition {transition:g} ns is not positive")
                side = tuple((pin, level) for pin, level in job.run.start if pin != event.pin)
                timing.setdefault(key, []).append((delay, transition, side))

    for (arc_index, edge, slew, load), candidates in timing.items():
        delay, transition, _ = arc_plan.slowest(candidates)
        table = result.tables.setdefault((arc_index, edge), {
            "delay": [[None] * size for _ in range(size)],
            "slew": [[None] * size for _ in range(size)],
            "energy": [[None] * size for _ in range(size)],
        })
        table["delay"][slew][load] = delay
        table["slew"][slew][load] = transition
    for (arc_index, edge, slew, load), found in energies.items():
        if (arc_index, edge) in result.tables:
            result.tables[(arc_index, edge)]["energy"][slew][load] = max(found)
    return result


# SESSIONS

@dataclass(frozen=True)
class Session:
    cell: str
    process: str
    folder: Path
    deck: Deck


def sessions_of(library, settings, cells=None):
    """One session for each cell and process, each in a run folder of its own."""
    result = []
    names = cells or list(library.cells)
    for cell in names:
        entry = library.cells[cell]
        full = library.cell_name(cell)
        netlist = library.build / "extracted" / f"{full}.spice"
        if not netlist.exists():
            raise BuildError(f"{netlist}: extracted netlist not found; run signoff extract first")
        loads = tuple(load * entry.get("drive", 1) for load in settings.loads)
        processes = list(dict.fromkeys(corner.process for corner in settings.corners))
        for process in processes:
            corners = tuple(corner for corner in settings.corners if corner.process == process)
            deck = Deck(full, netlist, entry, process, corners, settings, loads)
            folder = library.folder("characterise") / f"{full}__{process}"
            result.append(Session(full, process, folder, deck))
    return result


def simulate(folder, deck_name, log_path):
    """Run ngspice on a deck in its folder; the log's text."""
    with open(log_path, "w") as log:
        try:
            finished = subprocess.run(
                ["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                env=dict(os.environ, OMP_NUM_THREADS="1"),
            )
        except FileNotFoundError:
            raise BuildError("ngspice not found on PATH") from None
    text = Path(log_path).read_text(errors="replace")
    if finished.returncode != 0:
        raise BuildError(f"{log_path}: ngspice exited with {finished.returncode}")
    return text


def run_session(session):
    """Run one session in its folder and read its log; the figures of each of its corners.

    Runs that ngspice stops are run again on their own, each time at half the step.
    """
    folder = session.folder
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    values, only, steps = {}, None, {}
    for attempt in range(RETRIES + 1):
        suffix = "" if attempt == 0 else f"_retry{attempt}"
        deck_path = folder / f"deck{suffix}.sp"
        log_path = folder / f"ngspice{suffix}.out"
        deck_path.write_text(session.deck.text(only, steps))
        text = simulate(folder, deck_path.name, log_path)
        stopped = stopped_runs(text, log_path)
        values.update(read_log(text, session.deck.expected, log_path, skip=stopped))
        if not stopped:
            break
        if attempt == RETRIES:
            raise BuildError(f"{_stopped_message(log_path, stopped)}; still stopped after {RETRIES} runs "
                             f"at a halved step")
        only = set(stopped)
        steps = {job: steps.get(job, 1.0) / 2 for job in stopped}
    seconds = time.monotonic() - started
    results = [figures(session.deck, values, index) for index in range(len(session.deck.corners))]
    return results, seconds


def characterise(library, settings, cells=None, workers=None, report=print):
    """Figures of every cell at every corner, from a pool of single-threaded sessions."""
    sessions = sessions_of(library, settings, cells)
    sessions.sort(key=lambda session: -len(session.deck.jobs))
    workers = workers or len(os.sched_getaffinity(0))
    found = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(session, pool.submit(run_session, session)) for session in sessions]
        for session, future in futures:
            results, seconds = future.result()
            runs = len(session.deck.jobs) * len(session.deck.corners)
            report(f"characterise {session.cell} {session.process}: "
                   f"{len(session.deck.corners)} corners, {runs} runs, {seconds:.1f} s")
            for result in results:
                found[(result.corner.name, result.cell)] = result
    return found


# LIBERTY FILES

SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


def area_of(lef_path):
    """Cell area in um2 from the SIZE of its LEF."""
    text = read_text(lef_path, "LEF")
    match = SIZE.search(text)
    if not match:
        raise BuildError(f"{lef_path}: has no SIZE")
    try:
        return float(match.group(1)) * float(match.group(2))
    except ValueError:
        raise BuildError(f"{lef_path}: SIZE {match.group(1)} BY {match.group(2)} is no pair of numbers") from None


def write_libraries(library, settings, cells=None, workers=None, report=print):
    """Characterise a library and write one Liberty file for each of its corners."""
    names = cells or list(library.cells)
    areas = {library.cell_name(cell): area_of(library.folder("lef") / f"{library.cell_name(cell)}.lef")
             for cell in names}
    found = characterise(library, settings, names, workers, report)
    out = library.folder("lib")
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in settings.corners:
        figures = [found[(corner.name, library.cell_name(cell))] for cell in names]
        generator = f"Generated by mixvth characterise from build/extracted netlists at {corner.name}"
        text = liberty_writer.library_text(
            f"{library.name}__{corner.name}", corner, settings.slews, figures, areas, generator)
        path = out / f"{corner.name}.lib"
        path.write_text(text)
        written.append(path)
    return written
