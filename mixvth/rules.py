import json
import math
import os
import re
from dataclasses import asdict, dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from mixvth.errors import BuildError
from mixvth.files import decode, read_text


class RuleError(BuildError):
    """A rule, layer or rule file is missing, garbled or contradicts the other source."""


# TABLE

REQUIRED_RULES = (
    "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8",
    "difftap.1", "difftap.3", "difftap.8", "difftap.9", "difftap.10", "difftap.11",
    "licon.1", "licon.2", "licon.4", "licon.5a", "licon.5c", "licon.6", "licon.7",
    "licon.8", "licon.8a", "licon.9+psdm.5a", "licon.11", "licon.14",
    "li.1", "li.3", "li.5", "li.6",
    "mcon.1", "mcon.2",
    "met1.1", "met1.2", "met1.4", "met1.5", "met1.6",
    "nwell.1", "nwell.2a",
    "hvtp.1", "hvtp.2", "hvtp.3", "hvtp.4",
    "lvtn.1a", "lvtn.2", "lvtn.3a", "lvtn.3b", "lvtn.4b", "lvtn.9",
    "npc.1", "npc.2", "nsdm.1", "nsdm.2", "psdm.1", "psdm.2",
    "nsd.10b", "psd.10b",
)

DRAWING_LAYERS = (
    "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "nwell",
    "hvtp", "lvtn", "npc", "nsdm", "psdm", "areaid.sc", "prbndry",
)

REQUIRED_LAYERS = DRAWING_LAYERS + (
    "li1.label", "li1.pin", "met1.label", "met1.pin",
    "nwell.label", "nwell.pin", "pwell.label", "pwell.pin",
)

# Kinds whose value is an upper bound; for every other kind the larger value is stricter.
UPPER_BOUND_KINDS = ("max_width", "max_length")

AREA_KINDS = ("area", "hole_area")


# kind is width, space, enclosure, enclosure_directional, extension, area and
# so on. A gate_spacing rule lists in layers the two groups of Magic device
# types it keeps apart, each as one comma-separated string.
@dataclass
class Rule:
    name: str
    kind: str
    value: float
    unit: str
    layers: list[str]
    sources: dict[str, float] = field(default_factory=dict)


class RuleTable:
    def __init__(self, rules=None, layers=None, sources=None, grid=None):
        self.rules: dict[str, Rule] = dict(rules or {})
        self.layers: dict[str, tuple[int, int]] = dict(layers or {})
        self.sources: dict[str, str] = dict(sources or {})
        self.grid: float | None = grid

    def rule(self, name) -> Rule:
        try:
            return self.rules[name]
        except KeyError:
            raise RuleError(f"rule {name} is missing from the rule table") from None

    def value(self, name) -> float:
        return self.rule(name).value

    def layer(self, name) -> tuple[int, int]:
        try:
            return self.layers[name]
        except KeyError:
            raise RuleError(f"layer {name} is missing from the rule table") from None

    def to_json(self):
        if not _positive_length(self.grid):
            raise RuleError(f"rule table has no manufacturing grid (grid is {self.grid!r})")
        data = {
            "grid": self.grid,
            "layers": {name: list(number) for name, number in self.layers.items()},
            "rules": {name: asdict(rule) for name, rule in self.rules.items()},
            "sources": dict(self.sources),
        }
        return json.dumps(data, indent=2, sort_keys=True) + "\n"

    def write(self, path):
        path = Path(path)
        text = self.to_json()
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text, encoding="utf-8")

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            data = path.read_bytes()
        except FileNotFoundError:
            raise RuleError(f"{path}: rule table not found (run `mixvth rules`)") from None
        except OSError as error:
            raise RuleError(f"{path}: cannot read the rule table ({error.strerror})") from None
        text = decode(path, data, RuleError)
        try:
            data = json.loads(text)
            grid = data.get("grid")
            layers = {str(name): _layer_number(number) for name, number in data["layers"].items()}
            rules = {str(name): _rule_from_json(entry) for name, entry in data["rules"].items()}
            sources = {str(name): str(where) for name, where in data["sources"].items()}
        except json.JSONDecodeError as error:
            raise RuleError(f"{path}: rule table is not valid JSON ({error})") from None
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise RuleError(f"{path}: rule table is garbled ({type(error).__name__}: {error})") from None
        if "grid" not in data:
            raise RuleError(f"{path}: rule table has no grid (run `mixvth rules`)")
        if not _positive_length(grid):
            raise RuleError(f"{path}: grid {json.dumps(grid)} is not a positive length in um")
        return cls(rules, layers, sources, float(grid))


def _positive_length(value):
    # bool is an int in Python, and JSON true must not pass as 1 um
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    return math.isfinite(value) and value > 0


def _layer_number(number):
    layer, datatype = number
    if not (isinstance(layer, int) and isinstance(datatype, int)):
        raise ValueError(f"layer number {number!r} is not two integers")
    return (layer, datatype)


def _rule_from_json(entry):
    rule = Rule(
        name=str(entry["name"]),
        kind=str(entry["kind"]),
        value=float(entry["value"]),
        unit=str(entry["unit"]),
        layers=[str(layer) for layer in entry["layers"]],
        sources={str(source): float(value) for source, value in entry["sources"].items()},
    )
    if rule.unit not in ("um", "um2"):
        raise ValueError(f"rule {rule.name} has unit {rule.unit!r}")
    return rule


def load(path) -> RuleTable:
    return RuleTable.read(path)


def resolve(table, name, where) -> float:
    """Hook for the template loader: `where` names the template file and item."""
    if name not in table.rules:
        raise RuleError(f"{where}: rule {name} is not in the rule table")
    return table.rules[name].value


# RULE NAMES

def normalise_name(name):
    """Bring a Magic or KLayout rule name to the key both sources share."""
    name = re.sub(r"\s+", "", name)
    name = name.replace("diff/tap.", "difftap.")
    name = re.sub(r"(?<![A-Za-z0-9.])m(\d)\.", r"met\1.", name)
    name = re.sub(r"(?<![A-Za-z0-9.])ct\.", "mcon.", name)
    return name


def _variant_base(key):
    """Base rule of a KLayout sub-check such as difftap.1_a or 791_met1.4, or None."""
    match = re.fullmatch(r"(.+\.\w+?)_[a-z]+", key) or re.fullmatch(r"\d+_(.+\..+)", key)
    return match.group(1) if match else None


def _family(key):
    match = re.match(r"([A-Za-z]+\d?)\.", key)
    return match.group(1) if match else None


_FAMILY_LAYERS = {"difftap": ("diff", "tap"), "nsd": ("nsdm",), "psd": ("psdm",)}


def _family_layers(key, known_layers):
    """Layers of the rule families in a name: licon.9+psdm.5a gives licon1 and psdm."""
    layers = []
    for part in re.split(r"[+\-*,]", key):
        family = _family(part)
        if not family:
            continue
        names = _FAMILY_LAYERS.get(family, (_klayout_layer_name(family),))
        layers += [name for name in names if name in known_layers and name not in layers]
    return layers


def _stricter(kind, values):
    return min(values) if kind in UPPER_BOUND_KINDS else max(values)


@dataclass
class _Entry:
    source: str
    key: str
    kind: str
    value: float
    layers: list[str]
    core: bool = False
    scope: str = ""
    line: int = 0


# MAGIC TECH FILE

_MAGIC_SECTIONS = (
    "tech", "version", "planes", "types", "contact", "aliases", "styles", "compose",
    "connect", "cifoutput", "cifinput", "mzrouter", "drc", "lef", "extract", "wiring",
    "router", "plowing", "plot",
)

# Magic names a few cifoutput layers differently from the kit.
_MAGIC_LAYER_BASES = {
    "BOUND": "prbndry", "CONT": "licon1", "LI": "li1", "VIA1": "via", "WELL": "nwell",
    "SUB": "pwell", "PW": "pwell", "STDCELL": "areaid.sc", "COREID": "areaid.ce",
    "CAPM2": "cap2m", "SONOS": "tunm", "GLASS": "pad",
}

_MAGIC_PURPOSES = (("TXT", ".label"), ("PIN", ".pin"), ("RES", ".res"))

_MAGIC_VALUELESS = (
    "rect_only", "angles", "exact_overlap", "no_overlap", "off_grid", "stepsize",
    "variants", "cifstyle", "option", "options", "layers_contacts",
)

_MAGIC_VALUED = (
    "width", "spacing", "widespacing", "surround", "overhang", "extend", "area", "edge4way", "edge",
    "maxwidth", "cifwidth", "cifspacing", "cifarea", "cifmaxwidth",
)

_MAGIC_SPACING_ADJACENCY = ("touching_ok", "touching_illegal", "surround_ok", "corner_ok")

_MAGIC_SURROUND_PRESENCE = {
    "absence_ok": "enclosure", "absence_illegal": "enclosure", "directional": "enclosure_directional",
}

_MAGIC_NUMBER = re.compile(r"-?\d+(\.\d+)?")

# nanometres per unit of a cifoutput scalefactor
_MAGIC_UNITS = {"nanometers": Decimal(1), "angstroms": Decimal("0.1"), "centimicrons": Decimal(10)}

# Magic's DRC has no implant enclosure of a gate. Its GDS output draws each
# implant from the device type grown by a fixed distance, and that first grow
# is the enclosure: (rule, kit layer, device type that the layer must hold).
_MAGIC_IMPLANT_ENCLOSURES = {
    "HVTP": ("hvtp.3", "hvtp", "pfethvt"),
    "LVTN": ("lvtn.4b", "lvtn", "nfetlvt"),
}

# cifoutput lines that may come before an implant's first grow without moving its edge
_MAGIC_BEFORE_GROW = ("or", "calma", "mask-hints")


def _magic_layer_name(name):
    for suffix, purpose in _MAGIC_PURPOSES:
        if name.endswith(suffix) and len(name) > len(suffix):
            base = name[: -len(suffix)]
            return _MAGIC_LAYER_BASES.get(base, base.lower()) + purpose
    return _MAGIC_LAYER_BASES.get(name, name.lower())


def _magic_lines(text):
    """Logical lines of a Magic tech file with their first line number."""
    lines = []
    pending, start = "", 0
    for number, raw in enumerate(text.splitlines(), 1):
        if not pending:
            start = number
            if raw.lstrip().startswith("#"):
                continue
        if raw.rstrip().endswith("\\"):
            pending += raw.rstrip()[:-1] + " "
            continue
        line = pending + raw
        pending = ""
        if line.strip():
            lines.append((start, line))
    return lines


def _magic_sections(lines):
    sections, current = {}, None
    for number, line in lines:
        word = line.strip()
        if current is None:
            if not line[0].isspace() and word in _MAGIC_SECTIONS:
                current = word
                sections.setdefault(current, [])
            continue
        if word == "end" and not line[0].isspace():
            current = None
            continue
        sections[current].append((number, line))
    return sections


def _magic_number(words, keyword, where):
    if len(words) < 2:
        raise RuleError(f"{where}: {keyword} has no value")
    try:
        value = Decimal(words[1])
    except InvalidOperation:
        value = None
    if value is None or not value.is_finite() or value <= 0:
        raise RuleError(f"{where}: {keyword} {words[1]!r} is not a positive number")
    return value


class _MagicTech:
    def __init__(self, path, text):
        self.path = path
        self.name = str(path)
        sections = _magic_sections(_magic_lines(text))
        for section in ("cifoutput", "drc"):
            if section not in sections:
                raise RuleError(f"{path}: Magic tech file has no {section} section")
        self.aliases = {}
        for _, line in sections.get("aliases", ()):
            words = line.split()
            if len(words) >= 2:
                self.aliases[words[0]] = ",".join(words[1:]).split(",")
        self._read_cifoutput(sections["cifoutput"])
        self._read_drc(sections["drc"])
        self.entries += self.implant_enclosures

    # types and aliases

    def expand(self, text, seen=()):
        names = []
        for token in text.split(","):
            token = re.sub(r"/\w+$", "", token.strip())
            token = token.strip("~()*")
            token = re.sub(r"/\w+$", "", token)
            if not token:
                continue
            if token in self.aliases and token not in seen:
                for name in self.expand(",".join(self.aliases[token]), seen + (token,)):
                    if name not in names:
                        names.append(name)
            elif token not in names:
                names.append(token)
        return names

    def _scope(self, lists):
        """Scope of a line whose type list holds only SRAM core and SONOS, or only MV devices."""
        for types in lists:
            names = self.expand(types)
            if names and all(name in self.core_types for name in names):
                return "core"
            if names and all(name.startswith("mv") or name in self.mv_types for name in names):
                return "mv"
        return ""

    # cifoutput, style gdsii

    def _read_cifoutput(self, lines):
        blocks, block = [], None
        scale = gridlimit = None
        found = False
        for number, line in lines:
            words = line.split()
            if words[0] == "style":
                if found:
                    break
                found = words[1:2] == ["gdsii"]
                continue
            if not found:
                continue
            if words[0] == "scalefactor":
                scale = self._cif_scale(words, number)
            elif words[0] == "gridlimit":
                gridlimit = (_magic_number(words, "gridlimit", f"{self.name} line {number}"), number)
            elif words[0] in ("layer", "templayer"):
                if len(words) < 2:
                    raise RuleError(f"{self.name} line {number}: {words[0]} without a name")
                block = {"kind": words[0], "name": words[1], "types": words[2:3], "calma": None,
                         "grow": None, "before_grow": None}
                blocks.append(block)
                continue
            if block is not None and block["grow"] is None:
                if words[0] == "grow":
                    block["grow"] = (words, number)
                elif words[0] not in _MAGIC_BEFORE_GROW and block["before_grow"] is None:
                    block["before_grow"] = (words[0], number)
            if block is not None and words[0] in ("or", "labels", "bloat-all", "bloat-or"):
                block["types"].append(words[1] if len(words) > 1 else "")
            elif block is not None and words[0] == "calma":
                if len(words) < 3 or not (words[1].isdigit() and words[2].isdigit()):
                    raise RuleError(f"{self.name} line {number}: cannot parse calma line of {block['name']}")
                block["calma"] = (int(words[1]), int(words[2]))
        if not found:
            raise RuleError(f"{self.path}: cifoutput has no style gdsii")
        if scale is None:
            raise RuleError(f"{self.path}: cifoutput style gdsii has no scalefactor")
        if gridlimit is None:
            raise RuleError(f"{self.path}: cifoutput style gdsii has no gridlimit, so the grid is unknown")
        factor, unit = scale
        self.cif_nanometers = factor * _MAGIC_UNITS[unit]

        # gridlimit counts the scalefactor's unit, without its factor
        value, number = gridlimit
        self.grid = float(value * _MAGIC_UNITS[unit] / 1000)
        self.grid_source = f"{self.name} line {number} (gridlimit {value} {unit})"

        # GDS layer numbers
        self.layers = {}
        for block in blocks:
            if block["kind"] != "layer" or block["calma"] is None:
                continue
            name = _magic_layer_name(block["name"])
            if name in self.layers and self.layers[name] != block["calma"]:
                raise RuleError(
                    f"{self.name}: layer {name} ({block['name']}) is written as "
                    f"{_show(self.layers[name])} and {_show(block['calma'])}"
                )
            self.layers[name] = block["calma"]

        # Magic types behind each kit layer
        temporary = {}
        for block in blocks:
            temporary.setdefault(block["name"], []).extend(block["types"])
        self.layer_types = {}
        for block in blocks:
            if block["kind"] == "layer":
                names = self._block_types(block["name"], temporary, ())
                self.layer_types.setdefault(_magic_layer_name(block["name"]), set()).update(names)

        # SRAM core types draw areaid.ce; SONOS shares their alias allfetscore
        self.core_types = set(self.layer_types.get("areaid.ce", ())) | set(self.expand("allfetscore"))
        self.mv_types = set(self.expand("alldiffmv"))

        # implant enclosures of gates
        self.implant_enclosures = []
        for name, (rule, layer, device) in _MAGIC_IMPLANT_ENCLOSURES.items():
            block = next((block for block in blocks if block["kind"] == "layer" and block["name"] == name), None)
            if block is not None:
                self.implant_enclosures.append(self._implant_enclosure(block, rule, layer, device, unit))

    def _implant_enclosure(self, block, rule, layer, device, unit):
        name = block["name"]
        if device not in self.layer_types.get(layer, ()):
            raise RuleError(
                f"{self.name}: cifoutput layer {name} is not drawn from {device}, so {rule} cannot be read from it"
            )
        if block["grow"] is None:
            raise RuleError(f"{self.name}: cifoutput layer {name} has no grow, so {rule} cannot be read from it")
        words, number = block["grow"]
        where = f"{self.name} line {number}"
        if block["before_grow"] is not None:
            operation, line = block["before_grow"]
            raise RuleError(
                f"{self.name} line {line}: cifoutput layer {name} has {operation} before its first grow, "
                f"so {rule} cannot be read from it"
            )
        text = " ".join(words)
        if len(words) != 2 or not re.fullmatch(r"\d+", words[1]) or int(words[1]) <= 0:
            raise RuleError(
                f"{where}: grow of cifoutput layer {name} is garbled ({text!r}), so {rule} cannot be read from it"
            )

        # grow counts the scalefactor's unit, without its factor, as gridlimit does
        value = float(Decimal(words[1]) * _MAGIC_UNITS[unit] / 1000)
        return _Entry("magic", rule, "enclosure", value, [layer], line=number)

    def _block_types(self, name, temporary, seen):
        names = set()
        for text in temporary.get(name, ()):
            for token in text.split(","):
                token = token.strip()
                if token in temporary and token not in seen:
                    names |= self._block_types(token, temporary, seen + (token,))
                elif token:
                    names.update(self.expand(token))
        return names

    def _cif_scale(self, words, number):
        where = f"{self.name} line {number}"
        scale = _magic_number(words, "scalefactor", where)
        unit = words[-1] if len(words) > 2 and not words[-1].isdigit() else "centimicrons"
        if unit not in _MAGIC_UNITS:
            raise RuleError(f"{where}: unknown scalefactor unit {unit}")
        return scale, unit

    # drc section

    def _read_drc(self, lines):
        self.drc_scale = Decimal(1)
        self.entries = []
        styles = 0
        for number, line in lines:
            words = line.split()
            if words[0] == "style":
                styles += 1
                if styles > 1:
                    raise RuleError(f"{self.name} line {number}: more than one drc style")
                continue
            if words[0] == "scalefactor":
                self.drc_scale = _magic_number(words, "scalefactor", f"{self.name} line {number}")
                continue
            try:
                self._read_rule(number, line)
            except _Unparsed as error:
                self._reject(number, line, str(error))

    def _reject(self, number, line, reason):
        key = _magic_rule_name(line)
        layers = set(_family_layers(key, DRAWING_LAYERS)) if key else set()
        head = line.split('"')[0]
        for token in re.split(r"[\s,]+", head)[1:]:
            for name in self.expand(token):
                layers |= {layer for layer, types in self.layer_types.items()
                           if name in types and layer in DRAWING_LAYERS}
        if layers:
            rule = f"rule {key}" if key else "a rule"
            raise RuleError(
                f"{self.name} line {number}: cannot parse {rule} on {', '.join(sorted(layers))} ({reason})"
            )

    def _um(self, text):
        if not _MAGIC_NUMBER.fullmatch(text):
            raise _Unparsed(f"{text!r} is not a distance")
        return float(Decimal(text) / self.drc_scale * self.cif_nanometers / 1000)

    def _um2(self, text):
        if not _MAGIC_NUMBER.fullmatch(text):
            raise _Unparsed(f"{text!r} is not an area")
        square = (self.cif_nanometers / self.drc_scale / 1000) ** 2
        return float(Decimal(text) * square)

    def _read_rule(self, number, line):
        words = line.partition('"')[0].split()
        keyword, fields = words[0], words[1:]
        if keyword in _MAGIC_VALUELESS:
            return
        if keyword == "cifmaxwidth" and fields[1:2] == ["0"]:
            return
        key = _magic_rule_name(line)
        if key is None:
            raise _Unparsed(f"no rule name in {keyword} line")
        family = _family(key)

        # rules and their type lists
        if keyword == "width" and len(fields) == 2:
            lists, kind, value = fields[:1], "width", self._um(fields[1])
        elif keyword == "spacing" and len(fields) in (4, 5) and fields[3] in _MAGIC_SPACING_ADJACENCY:
            lists, kind, value = fields[:2], "space", self._um(fields[2])
        elif keyword == "widespacing" and len(fields) in (5, 6):
            lists, kind, value = [fields[0], fields[2]], "wide_space", self._um(fields[3])
        elif keyword == "surround" and len(fields) == 4 and fields[3] in _MAGIC_SURROUND_PRESENCE:
            lists, kind, value = fields[:2], _MAGIC_SURROUND_PRESENCE[fields[3]], self._um(fields[2])
        elif keyword in ("overhang", "extend") and len(fields) in (3, 4):
            lists, kind, value = fields[:2], "extension", self._um(fields[2])
        elif keyword == "area" and len(fields) == 3:
            lists, kind, value = fields[:1], "area", self._um2(fields[1])
        elif keyword in ("edge4way", "edge") and len(fields) in (6, 7):
            lists, kind, value = fields[:2], "edge", self._um(fields[2])
        elif keyword == "maxwidth" and len(fields) in (2, 3):
            lists, kind, value = fields[:1], "max_width", self._um(fields[1])
        elif keyword == "cifwidth" and len(fields) == 2:
            lists, kind, value = fields[:1], "width", self._um(fields[1])
        elif keyword == "cifspacing" and len(fields) == 4:
            lists, kind, value = fields[:2], "space", self._um(fields[2])
        elif keyword == "cifarea" and len(fields) == 3:
            lists, kind, value = fields[:1], "area", self._um2(fields[1])
        elif keyword == "cifmaxwidth" and len(fields) == 3:
            lists, kind, value = fields[:1], "max_width", self._um(fields[1])
        elif keyword in _MAGIC_VALUED:
            raise _Unparsed(f"unexpected fields in {keyword} rule")
        else:
            raise _Unparsed(f"unknown keyword {keyword}")

        # Magic has no hvtp or lvtn layer; it encodes the implants in the device
        # types. Its hvtp and lvtn spacings are therefore gate-to-gate rules, kept
        # as the two device-type lists.
        if family in ("hvtp", "lvtn") and keyword in ("spacing", "edge4way", "edge"):
            first = fields[0]
            if keyword == "spacing":
                second = fields[1]
            else:
                # edge4way: the implant is whatever the OK types exclude
                match = re.fullmatch(r"~\(([^()]+)\)(/\w+)?", fields[3])
                if not match:
                    raise _Unparsed("edge rule without excluded device types")
                second = match.group(1)
            layers = [",".join(self.expand(first)), ",".join(self.expand(second))]
            self.entries.append(_Entry("magic", key, "gate_spacing", value, layers, line=number))
            return

        self.entries.append(_Entry("magic", key, kind, value, [], scope=self._scope(lists), line=number))


def _magic_rule_name(line):
    match = re.search(r'\(([^()"]+)\)\s*"?\s*$', line)
    if not match or not re.search(r"[A-Za-z][\w/]*\.\w", match.group(1)):
        return None
    return normalise_name(match.group(1))


class _Unparsed(Exception):
    pass


class _Wrong(_Unparsed):
    """The statement is wrong, not merely beyond this parser, so it stops the build on any layer."""


def _show(number):
    return f"{number[0]}/{number[1]}"


# KLAYOUT DECK

_KLAYOUT_TOKEN = re.compile(
    r"""(?P<space>\s+)
    |(?P<number>\d+\.\d+(?:[eE][-+]?\d+)?|\d+(?:[eE][-+]?\d+)?)
    |(?P<string>"(?:[^"\\]|\\.)*"|'(?:[^'\\]|\\.)*')
    |(?P<name>[$@]?[A-Za-z_]\w*[?!]?)
    |(?P<op>\.\.|==|!=|<=|>=|::|&&|\|\||[-+*/&|<>=.,()\[\]{}!])""",
    re.X,
)

_KLAYOUT_CONSTANTS = {"euclidian", "euclidean", "projection", "square", "nil", "true", "false", "source"}

_KLAYOUT_MEASURES = {
    "width", "space", "isolated", "notch", "separation", "enclosing", "enclosed", "overlap",
    "with_area", "without_length", "drc",
}

_KLAYOUT_METHODS = _KLAYOUT_MEASURES | {
    "and", "not", "or", "xor", "join", "inside", "outside", "interacting", "not_interacting",
    "overlapping", "not_overlapping", "covering", "not_covering", "inside_part", "outside_part",
    "edges", "polygons", "rectangles", "non_rectangles", "squares", "non_squares", "holes",
    "hulls", "merge", "merged", "sized", "snap", "first_edges", "second_edges", "with_angle",
    "without_angle", "with_internal_angle", "ongrid", "with_length", "without_area", "select",
    "input", "cell_obj", "extents", "dbu", "um", "output", "with_holes",
}

_KLAYOUT_FUNCTIONS = {"polygons", "input", "layout", "angle_limit", "width", "space", "length", "area",
                      "with_holes", "projection"}

# Selections that keep only the part of a layer inside their argument.
_KLAYOUT_INSIDE = ("and", "inside", "interacting", "overlapping", "covering")

_KLAYOUT_MAX = {"<": "", "<=": "", ">": "max_", ">=": "max_"}


def _klayout_layer_name(var):
    if var.endswith("_rs"):
        return _klayout_layer_name(var[:-3]) + ".res"
    if var.startswith("areaid_"):
        return "areaid." + var[len("areaid_"):]
    if re.fullmatch(r"m\d", var):
        return "met" + var[1:]
    return {"li": "li1", "licon": "licon1", "ct": "mcon"}.get(var, var)


class _Syntax(Exception):
    pass


class _Parser:
    def __init__(self, text):
        self.tokens = []
        position = 0
        while position < len(text):
            match = _KLAYOUT_TOKEN.match(text, position)
            if not match:
                raise _Syntax(f"unexpected {text[position]!r}")
            position = match.end()
            if match.lastgroup != "space":
                self.tokens.append((match.lastgroup, match.group()))
        self.position = 0

    def parse(self):
        node = self.expression()
        if self.position != len(self.tokens):
            raise _Syntax(f"unexpected {self.tokens[self.position][1]!r}")
        return node

    def peek(self):
        return self.tokens[self.position][1] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            raise _Syntax("unexpected end of statement")
        kind, text = self.tokens[self.position]
        if expected is not None and text != expected:
            raise _Syntax(f"expected {expected!r}, found {text!r}")
        self.position += 1
        return kind, text

    def expression(self):
        left = self.range()
        if self.peek() in ("<", "<=", ">", ">=", "==", "!="):
            operator = self.take()[1]
            left = ("compare", operator, left, self.range())
        return left

    def range(self):
        left = self.additive()
        if self.peek() == "..":
            self.take()
            left = ("range", left, self.additive())
        return left

    def additive(self):
        left = self.term()
        while self.peek() in ("+", "-", "&", "|"):
            operator = self.take()[1]
            left = ("binary", operator, left, self.term())
        return left

    def term(self):
        left = self.unary()
        while self.peek() in ("*", "/"):
            operator = self.take()[1]
            left = ("binary", operator, left, self.unary())
        return left

    def unary(self):
        if self.peek() == "-":
            self.take()
            return ("negative", self.unary())
        return self.postfix()

    def postfix(self):
        node = self.primary()
        while self.peek() == ".":
            self.take()
            kind, name = self.take()
            if kind != "name":
                raise _Syntax(f"expected a method name, found {name!r}")
            node = ("call", node, name, self.arguments() if self.peek() == "(" else [])
        return node

    def primary(self):
        kind, text = self.take()
        if kind == "number":
            return ("number", float(text))
        if kind == "string":
            return ("string", text[1:-1])
        if kind == "name":
            if self.peek() == "(":
                return ("call", None, text, self.arguments())
            return ("name", text)
        if text == "(":
            node = self.expression()
            self.take(")")
            return node
        raise _Syntax(f"unexpected {text!r}")

    def arguments(self):
        self.take("(")
        nodes = []
        if self.peek() != ")":
            nodes.append(self.expression())
            while self.peek() == ",":
                self.take()
                nodes.append(self.expression())
        self.take(")")
        return nodes


def _klayout_statements(text):
    """Statements of the deck with their first line, comments removed."""
    # Join lines only after a trailing operator or comma. Counting open
    # brackets or quotes instead would let one garbled statement swallow the
    # next, and the error would then name the wrong rule.
    statements = []
    pending, start = "", 0
    for number, raw in enumerate(text.splitlines(), 1):
        if not pending:
            start = number
        line, quote = "", None
        for character in raw:
            if quote:
                if character == quote:
                    quote = None
            elif character in "\"'":
                quote = character
            elif character == "#":
                break
            line += character
        pending += line + "\n"
        if not quote and line.rstrip().endswith(_KLAYOUT_CONTINUATION):
            continue
        if pending.strip():
            statements.append((start, pending.strip()))
        pending = ""
    if pending.strip():
        statements.append((start, pending.strip()))
    return statements


_KLAYOUT_CONTINUATION = (",", "\\", "+", "-", "*", "&", ".", "(", "[", "{", "=")

# A rule statement names output, or ends in a call with a rule name and a
# description, such as a misspelt output("poly.2", "poly.2 : ...").
_KLAYOUT_OUTPUT = re.compile(r"\boutput\b")
_KLAYOUT_RULE_CALL = re.compile(r"""\.\s*\w+\s*\(\s*(["'])[^"']*\1\s*,\s*(["'])[^"']*\2\s*\)\s*$""")

_KLAYOUT_ONGRID = re.compile(r"\bongrid\s*\(([^()]*)\)")


def _klayout_rule_name(statement):
    """Rule name of a rule statement, read loosely so that a garbled one is still named."""
    output = _KLAYOUT_OUTPUT.search(statement)
    call = _KLAYOUT_RULE_CALL.search(statement)
    if output:
        tail = statement[output.end():]
    elif call:
        tail = call.group().partition("(")[2]
    else:
        return None
    name = re.search(r"[A-Za-z0-9_][\w/+.]*", tail)
    return normalise_name(name.group().rstrip(".")) if name else None


_ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)\s*(.+)", re.S)


class _KlayoutDeck:
    def __init__(self, path, text):
        self.path = path
        self.name = str(path)
        self.assignments = {}
        self.layers = {}
        self.layer_names = {}
        self.entries = []
        self._parsed = {}
        outputs, grids = [], []
        for number, statement in _klayout_statements(text):
            match = _ASSIGNMENT.fullmatch(statement)
            if match:
                self.assignments.setdefault(match.group(1), []).append((number, match.group(2)))
                statement = match.group(2)
            if _KLAYOUT_OUTPUT.search(statement) or _KLAYOUT_RULE_CALL.search(statement):
                outputs.append((number, statement))
            grids += [(number, found) for found in _KLAYOUT_ONGRID.findall(statement)]
        self._read_layers()
        self._read_grid(grids)
        for number, statement in outputs:
            try:
                self._read_rule(number, statement)
            except _Unparsed as error:
                self._reject(number, statement, error)

    # manufacturing grid

    def _read_grid(self, calls):
        if not calls:
            raise RuleError(f"{self.name}: no ongrid() call, so the grid is unknown")
        values = []
        for number, text in calls:
            where = f"{self.name} line {number}"
            for argument in text.split(","):
                try:
                    value = self._literal(_Parser(argument).parse(), number)
                except (_Syntax, _Unparsed):
                    value = None
                if value is None or not value > 0:
                    raise RuleError(f"{where}: ongrid({text}) is not a positive number")
                values.append((value, f"{where} (ongrid {argument.strip()})"))
        for value, where in values[1:]:
            if not math.isclose(value, values[0][0], rel_tol=1e-9):
                raise RuleError(
                    f"ongrid() calls disagree: {values[0][1]} gives {values[0][0]:g} um, "
                    f"{where} gives {value:g} um"
                )
        self.grid, self.grid_source = values[0]

    # assignments

    def _definition(self, name, line):
        earlier = [item for item in self.assignments.get(name, ()) if item[0] < line]
        if not earlier:
            return None
        number, text = earlier[-1]
        if (name, number) not in self._parsed:
            try:
                self._parsed[(name, number)] = _Parser(text).parse()
            except _Syntax as error:
                self._parsed[(name, number)] = _Unparsed(f"line {number}: {error}")
        node = self._parsed[(name, number)]
        if isinstance(node, _Unparsed):
            raise node
        return node, number

    def _read_layers(self):
        for name, definitions in self.assignments.items():
            number, text = definitions[-1]
            if not re.match(r"(polygons|input)\s*\(", text):
                continue
            kit = _klayout_layer_name(name)
            try:
                node, _ = self._definition(name, number + 1)
                self.layers[name] = self._layer_spec(node, number)
            except _Unparsed as error:
                if kit in REQUIRED_LAYERS:
                    raise RuleError(f"{self.name} line {number}: cannot read layer {kit} ({error})") from None
                continue
            self.layer_names[name] = kit

    def _layer_spec(self, node, line):
        if node[0] != "call" or node[1] is not None or node[2] not in ("polygons", "input"):
            raise _Unparsed("not a layer definition")
        arguments = node[3]
        if len(arguments) == 2 and all(item[0] == "number" for item in arguments):
            return (int(arguments[0][1]), int(arguments[1][1]))
        if len(arguments) == 1:
            text = arguments[0]
            if text[0] == "name":
                found = self._definition(text[1], line)
                if found is None:
                    raise _Unparsed(f"{text[1]} is not defined")
                text = found[0]
            if text[0] == "string":
                match = re.fullmatch(r"(\d+)/(\d+)", text[1])
                if match:
                    return (int(match.group(1)), int(match.group(2)))
        raise _Unparsed("layer is not given as layer/datatype")

    @property
    def kit_layers(self):
        return {self.layer_names[name]: number for name, number in self.layers.items()}

    # rule statements

    def _read_rule(self, number, statement):
        try:
            node = _Parser(statement).parse()
        except _Syntax as error:
            raise _Unparsed(str(error)) from None
        if node[0] != "call" or node[1] is None:
            raise _Unparsed("statement does not end in output")
        if node[2] != "output":
            raise _Unparsed(f"statement ends in {node[2]} instead of output")
        if not node[3] or node[3][0][0] != "string":
            raise _Unparsed("output without a rule name")
        key = normalise_name(node[3][0][1])
        self._check(node[1], number, set())
        found = self._measure(node[1], number)
        if found is None:
            return
        kind, value, layers, core = found
        if core:
            layers = layers + ["areaid.ce"]
        self.entries.append(_Entry("klayout", key, kind, value, layers, core=core, line=number))

    def _reject(self, number, statement, error):
        key = _klayout_rule_name(statement)
        if isinstance(error, _Wrong):
            rule = f"rule {key}" if key else "a rule"
            raise RuleError(f"{self.name} line {number}: {rule}: {error}")

        layers = set(_family_layers(key, DRAWING_LAYERS)) if key else set()
        layers |= self._text_layers(statement, number, set()) & set(DRAWING_LAYERS)
        if layers:
            rule = f"rule {key}" if key else "a rule"
            raise RuleError(
                f"{self.name} line {number}: cannot parse {rule} on {', '.join(sorted(layers))} ({error})"
            )

    def _text_layers(self, text, line, seen):
        layers = set()
        for name in re.findall(r"[A-Za-z_]\w*", text):
            if name in self.layer_names:
                layers.add(self.layer_names[name])
            elif name in self.assignments and name not in seen:
                seen.add(name)
                earlier = [item for item in self.assignments[name] if item[0] < line]
                if earlier:
                    layers |= self._text_layers(earlier[-1][1], earlier[-1][0], seen)
        return layers

    def _check(self, node, line, seen):
        kind = node[0]
        if kind == "name":
            name = node[1]
            if name in self.layers or name in _KLAYOUT_CONSTANTS or name in _KLAYOUT_FUNCTIONS:
                return
            if (name, line) in seen:
                return
            found = self._definition(name, line)
            if found is None:
                raise _Unparsed(f"{name} is not defined")
            seen.add((name, line))
            self._check(found[0], found[1], seen)
        elif kind == "call":
            receiver, method, arguments = node[1], node[2], node[3]
            known = _KLAYOUT_FUNCTIONS if receiver is None else _KLAYOUT_METHODS
            if method not in known:
                raise _Unparsed(f"unknown DRC method {method}")
            if receiver is not None:
                self._check(receiver, line, seen)
            for argument in arguments:
                self._check(argument, line, seen)
        elif kind in ("binary", "compare"):
            self._check(node[2], line, seen)
            self._check(node[3], line, seen)
        elif kind == "range":
            self._check(node[1], line, seen)
            self._check(node[2], line, seen)
        elif kind == "negative":
            self._check(node[1], line, seen)

    def _literal(self, node, line):
        kind = node[0]
        if kind == "number":
            return node[1]
        if kind == "negative":
            value = self._literal(node[1], line)
            return None if value is None else -value
        if kind == "call" and node[2] == "um" and node[1] is not None and node[1][0] == "number":
            return node[1][1]
        # A bound written as 0.2 + 1.dbu only moves the comparison off the grid.
        if kind == "binary" and node[1] in "+-" and node[3][0] == "call" and node[3][2] == "dbu":
            return self._literal(node[2], line)
        if kind == "name" and node[1] not in self.layers:
            found = self._definition(node[1], line)
            return self._literal(found[0], found[1]) if found else None
        return None

    def _measure(self, node, line):
        # li.5 and met1.5 measure a helper layer that the output only selects
        # by, so the search goes through receivers first and then arguments.
        kind = node[0]
        if kind == "name":
            if node[1] in self.layers or node[1] in _KLAYOUT_CONSTANTS:
                return None
            found = self._definition(node[1], line)
            return self._measure(found[0], found[1]) if found else None
        if kind == "binary":
            return self._measure(node[2], line) or self._measure(node[3], line)
        if kind != "call":
            return None
        found = self._measure_call(node, line)
        if found:
            return found
        if node[1] is not None:
            found = self._measure(node[1], line)
            if found:
                return found
        for argument in node[3]:
            found = self._measure(argument, line)
            if found:
                return found
        return None

    def _measure_call(self, node, line):
        receiver, method, arguments = node[1], node[2], node[3]
        if receiver is None or method not in _KLAYOUT_MEASURES:
            return None
        if not arguments:
            raise _Wrong(f"{method}() has no distance")
        layers = self._layers(receiver, line)
        core = self._core(receiver, line)

        if method in ("width", "space", "isolated", "notch"):
            first = arguments[0]
            if first[0] == "call" and first[2] == "angle_limit":
                # width(angle_limit(...), 1.dbu) finds the corners of an edge pair, no rule
                return None
            value = self._need_literal(first, line, method)
            return ("width" if method == "width" else "space"), value, layers, core

        if method in ("separation", "enclosing", "enclosed", "overlap"):
            if len(arguments) < 2:
                raise _Wrong(f"{method}() has a layer but no distance")
            other = arguments[0]
            value = self._need_literal(arguments[1], line, method)
            other_layers = self._layers(other, line)
            core = core or self._core(other, line)
            names = [item[1] for item in arguments[2:] if item[0] == "name"]
            if method == "separation":
                return "space", value, _union(layers, other_layers), core
            if method == "overlap":
                return "overlap", value, _union(layers, other_layers), core
            kind = "enclosure_directional" if "projection" in names else "enclosure"
            if method == "enclosed":
                return kind, value, _union(other_layers, layers), core
            return kind, value, _union(layers, other_layers), core

        if method == "with_area":
            bound = arguments[0][2] if arguments[0][0] == "range" else arguments[-1]
            value = self._need_literal(bound, line, method)
            holes = receiver[0] == "call" and receiver[2] == "holes"
            return ("hole_area" if holes else "area"), value, layers, core

        if method == "without_length":
            return "max_length", self._need_literal(arguments[-1], line, method), layers, core

        # drc(width < x) and the like; drc(width == x) only selects shapes
        condition = arguments[0]
        if condition[0] != "compare" or condition[1] not in _KLAYOUT_MAX:
            return None
        measure = condition[2]
        measure = measure[2] if measure[0] == "call" else measure[1]
        if measure not in ("width", "space", "length"):
            return None
        value = self._need_literal(condition[3], line, "drc")
        return _KLAYOUT_MAX[condition[1]] + measure, value, layers, core

    def _need_literal(self, node, line, method):
        value = self._literal(node, line)
        if value is None:
            raise _Unparsed(f"{method} distance is not a number")
        return value

    def _layers(self, node, line):
        kind = node[0]
        if kind == "name":
            if node[1] in self.layers:
                return [self.layer_names[node[1]]]
            found = self._definition(node[1], line) if node[1] not in _KLAYOUT_CONSTANTS else None
            return self._layers(found[0], found[1]) if found else []
        if kind == "binary":
            if node[1] in "+|":
                return _union(self._layers(node[2], line), self._layers(node[3], line))
            return self._layers(node[2], line)
        if kind != "call":
            return []
        receiver, method, arguments = node[1], node[2], node[3]
        if method in ("polygons", "input") and arguments:
            try:
                number = self._layer_spec(("call", None, method, arguments), line)
                return [name for name, found in self.kit_layers.items() if found == number][:1]
            except _Unparsed:
                pass
        if receiver is None:
            return []
        if method in ("or", "join") and arguments:
            return _union(self._layers(receiver, line), self._layers(arguments[0], line))
        return self._layers(receiver, line)

    def _core(self, node, line):
        """True when the shapes are restricted to areaid:ce (SRAM core)."""
        kind = node[0]
        if kind == "name":
            if node[1] in self.layers or node[1] in _KLAYOUT_CONSTANTS:
                return False
            found = self._definition(node[1], line)
            return self._core(found[0], found[1]) if found else False
        if kind == "binary":
            if node[1] in "+|":
                return self._core(node[2], line) and self._core(node[3], line)
            if node[1] == "&":
                return self._core(node[2], line) or self._inside_core(node[3], line)
            return self._core(node[2], line)
        if kind != "call" or node[1] is None:
            return False
        receiver, method, arguments = node[1], node[2], node[3]
        if method in _KLAYOUT_INSIDE and arguments and self._inside_core(arguments[0], line):
            return True
        if method in ("or", "join") and arguments:
            return self._core(receiver, line) and self._core(arguments[0], line)
        return self._core(receiver, line)

    def _inside_core(self, node, line):
        return "areaid.ce" in self._layers(node, line) or self._core(node, line)


def _union(first, second):
    return first + [item for item in second if item not in first]


# MERGE

def _select(usable):
    """One value per rule and source: the strictest of its lines."""
    kind = usable[0].kind
    best = _stricter(kind, [entry.value for entry in usable])
    line = next(entry.line for entry in usable if entry.value == best)
    if kind == "gate_spacing":
        sides = [[], []]
        for entry in usable:
            for side, text in zip(sides, entry.layers):
                side += [name for name in text.split(",") if name not in side]
        layers = [",".join(side) for side in sides]
    else:
        layers = []
        for entry in usable:
            layers = _union(layers, entry.layers)
    core = all(entry.core for entry in usable)
    return _Entry(usable[0].source, usable[0].key, kind, best, layers, core=core, line=line)


def _by_source(entries):
    # Magic reuses a rule name for SRAM core, SONOS and MV devices (poly.8 is
    # 0.13 um, 0.11 um in the SRAM core). Drop those lines where the rule has a
    # line for our devices, and qualify the name where it has none, so that a
    # lost periphery line can never hand out a core value.
    ours = {(entry.key, entry.kind) for entry in entries if not entry.scope}
    kept = []
    for entry in entries:
        if entry.scope:
            if (entry.key, entry.kind) in ours:
                continue
            entry.key = f"{entry.key}@{entry.scope}"
        kept.append(entry)

    grouped = {}
    for entry in kept:
        grouped.setdefault(entry.key, {}).setdefault(entry.kind, []).append(entry)
    chosen = {}
    for key, kinds in grouped.items():
        for kind, items in kinds.items():
            # one name with two kinds in one source: keep both, qualified by kind
            name = key if len(kinds) == 1 else f"{key}@{items[0].source}/{kind}"
            entry = _select(items)
            entry.key = name
            chosen[name] = entry
    return chosen


def _fold_variants(klayout, magic):
    """Fold KLayout sub-checks (difftap.1_a, mcon.1_a, 791_met1.4) into their base rule."""
    for key in sorted(klayout):
        base = _variant_base(key)
        if base is None:
            continue
        entry = klayout[key]
        target = klayout.get(base) or magic.get(base)
        if target is None or target.kind != entry.kind or target.core != entry.core:
            continue
        del klayout[key]
        entry.key = base
        if base in klayout:
            klayout[base] = _select([klayout[base], entry])
        else:
            klayout[base] = entry


def _merge(magic, klayout, known_layers, files):
    rules, disagreements = {}, []
    for key in sorted(set(magic) | set(klayout)):
        found = [entry for entry in (magic.get(key), klayout.get(key)) if entry is not None]
        if len(found) == 2 and (found[0].kind != found[1].kind or found[0].core != found[1].core):
            # one name, two different rules (Magic li.7 is an rli width, KLayout
            # li.7 a core li spacing): keep both, qualified by source
            for entry in found:
                rules[f"{key}@{entry.source}"] = _rule(f"{key}@{entry.source}", [entry], known_layers)
            continue
        rule = _rule(key, found, known_layers)
        if len(found) == 2:
            disagreements += _disagreement(rule, found, known_layers, files)
        rules[key] = rule

    # A wrong scale factor breaks every shared rule, so list them all.
    if disagreements:
        raise RuleError("\n".join(disagreements))
    return rules


def _disagreement(rule, entries, known_layers, files):
    """On the layers we draw, both sources must give the same value; elsewhere the stricter one is kept."""
    magic, klayout = entries
    if math.isclose(magic.value, klayout.value, rel_tol=1e-9, abs_tol=1e-12):
        return []
    layers = set(rule.layers) | set(_family_layers(rule.name, known_layers))
    drawn = [name for name in DRAWING_LAYERS if name in layers]
    if not drawn:
        return []
    return [
        f"rule {rule.name} on {', '.join(drawn)} disagrees: "
        f"{files['magic']} line {magic.line} gives {magic.value:g} {rule.unit}, "
        f"{files['klayout']} line {klayout.line} gives {klayout.value:g} {rule.unit}"
    ]


def _rule(name, entries, known_layers):
    kind = entries[0].kind
    klayout = [entry for entry in entries if entry.source == "klayout"]
    if kind == "gate_spacing":
        layers = list(entries[0].layers)
    elif klayout:
        layers = list(klayout[0].layers)
    else:
        layers = _family_layers(name.split("@")[0], known_layers)
        if entries[0].core:
            layers.append("areaid.ce")
    return Rule(
        name=name,
        kind=kind,
        value=_stricter(kind, [entry.value for entry in entries]),
        unit="um2" if kind in AREA_KINDS else "um",
        layers=layers,
        sources={entry.source: entry.value for entry in entries},
    )


def _merge_layers(magic, klayout):
    layers = {}
    deck_layers = klayout.kit_layers

    # Magic layers with a kit name; the rest are Magic's own (LVID, FILLOBSM1, ...)
    kit_names = set(deck_layers) | set(REQUIRED_LAYERS) | set(_MAGIC_LAYER_BASES.values())
    for name, number in sorted(magic.layers.items()):
        base = name.split(".")[0] if name.endswith((".label", ".pin", ".res")) else name
        if name in kit_names or base in kit_names:
            layers[name] = number

    # cross-check
    for name, number in sorted(deck_layers.items()):
        if name in layers and layers[name] != number:
            raise RuleError(
                f"layer {name} disagrees: {magic.name} gives {_show(layers[name])}, "
                f"{klayout.name} gives {_show(number)}"
            )
        layers[name] = number
    return layers


# BUILD

def _kit_path(path):
    """Path as written into the table, relative to $PDK_ROOT where possible."""
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return "$PDK_ROOT/" + Path(path).resolve().relative_to(Path(root).resolve()).as_posix()
        except ValueError:
            pass
    return str(path)


def _kit_tech(what):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError(f"PDK_ROOT is not set, so the kit's {what} cannot be found")
    pdk = os.environ.get("PDK") or "sky130A"
    return Path(root) / pdk / "libs.tech", pdk


def kit_files():
    """Magic tech file and KLayout deck of the kit under $PDK_ROOT."""
    tech, pdk = _kit_tech("Magic tech file and KLayout deck")
    return tech / "magic" / f"{pdk}.tech", tech / "klayout" / "drc" / f"{pdk}_mr.drc"


def kit_models():
    """The kit's combined device models, with every process corner as a .lib section."""
    tech, _ = _kit_tech("device models")
    path = tech / "combined" / "sky130.lib.spice"
    if not path.exists():
        raise RuleError(f"device models not found: {path}")
    return path


def build_table(magic_tech: Path, klayout_deck: Path, required=REQUIRED_RULES) -> RuleTable:
    magic_tech, klayout_deck = Path(magic_tech), Path(klayout_deck)
    magic_text = read_text(magic_tech, "Magic tech file", RuleError)
    deck_text = read_text(klayout_deck, "KLayout deck", RuleError)
    magic = _MagicTech(magic_tech, magic_text)
    deck = _KlayoutDeck(klayout_deck, deck_text)

    # layers
    layers = _merge_layers(magic, deck)
    missing = [name for name in REQUIRED_LAYERS if name not in layers]
    if missing:
        raise RuleError(
            f"layers missing from {magic_tech} and {klayout_deck}: {', '.join(missing)}"
        )

    # manufacturing grid
    if not math.isclose(magic.grid, deck.grid, rel_tol=1e-9):
        raise RuleError(
            f"manufacturing grid disagrees: {magic.grid_source} gives {magic.grid:g} um, "
            f"{deck.grid_source} gives {deck.grid:g} um"
        )

    # rules
    magic_rules = _by_source(magic.entries)
    deck_rules = _by_source(deck.entries)
    _fold_variants(deck_rules, magic_rules)
    rules = _merge(magic_rules, deck_rules, layers, {"magic": magic.name, "klayout": deck.name})

    missing = [name for name in required if name not in rules]
    if missing:
        raise RuleError(
            f"required rules missing from {magic_tech} and {klayout_deck}: {', '.join(missing)}"
        )

    sources = {"magic": _kit_path(magic_tech), "klayout": _kit_path(klayout_deck)}
    return RuleTable(rules, layers, sources, magic.grid)
