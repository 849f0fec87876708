#!/usr/bin/env python3
import argparse
import csv
import os
import re
import sys
from pathlib import Path

# (low-Vth, high-Vth) type of each polarity. SKY130 has no high-Vth nfet, so
# the standard nfet is the high type.
TYPES = {
    "pfet": ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"),
    "nfet": ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"),
}
OFF_GATE = {"pfet": "1", "nfet": "0"}
HEADER = ["device", "gate", "rule", "type"]
RULES = ("1", "2", "low")
LIBRARY = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class Refused(Exception):
    pass


def all_types():
    return [model for models in TYPES.values() for model in models]


def polarity(model):
    return next((kind for kind, models in TYPES.items() if model in models), None)


def read_text(path, what):
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise Refused(f"{path}: {what} not found") from None
    except OSError as error:
        raise Refused(f"{path}: cannot read the {what} ({error.strerror})") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise Refused(f"{path} line {line}: byte 0x{data[error.start]:02x} is not UTF-8") from None


def replace_word(line, index, word):
    """The line with its word at index replaced, spacing kept."""
    match = re.match(r"(\s*(?:\S+\s+){%d})(\S+)(.*)$" % index, line)
    return match.group(1) + word + match.group(3)


# SOURCE SCHEMATIC

def read_source(path, prefix):
    """Lines of the source, its subckt name, and each device's line index and polarity."""
    lines = read_text(path, "source schematic").splitlines()
    name, ends, devices = None, None, {}
    for index, line in enumerate(lines):
        where = f"{path} line {index + 1}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].upper()
        if ends is not None:
            raise Refused(f"{where}: {words[0]} after .ENDS")

        if keyword == ".SUBCKT":
            if name is not None:
                raise Refused(f"{where}: second .SUBCKT")
            if len(words) < 2:
                raise Refused(f"{where}: .SUBCKT without a name")
            name = words[1]
            if not name.startswith(prefix) or name == prefix:
                raise Refused(f"{where}: subckt {name} does not start with {prefix}")
        elif keyword == ".ENDS":
            if name is None:
                raise Refused(f"{where}: .ENDS before .SUBCKT")
            if len(words) > 2 or words[1:] not in ([], [name]):
                raise Refused(f"{where}: .ENDS {' '.join(words[1:])} does not close subckt {name}")
            ends = index
        elif keyword.startswith("M"):
            device = words[0]
            if name is None:
                raise Refused(f"{where}: device {device} stands outside the .SUBCKT")
            if device in devices:
                raise Refused(f"{where}: second device {device}")
            if len(words) < 6:
                raise Refused(f"{where}: device {device} has no model after its four terminals")
            kind = polarity(words[5])
            if kind is None:
                raise Refused(f"{where}: device {device} has model {words[5]}, none of {', '.join(all_types())}")
            devices[device] = (index, kind)
        else:
            raise Refused(f"{where}: {line.strip()!r} is no .SUBCKT, .ENDS, MOSFET or comment line")

    if name is None:
        raise Refused(f"{path}: has no .SUBCKT")
    if ends is None:
        raise Refused(f"{path}: subckt {name} has no .ENDS")
    return lines, name, devices


# REMAP TABLE

def read_table(path, source, devices):
    """The target type of every source device, from a table with one row per device."""
    rows = list(csv.reader(read_text(path, "remap table").splitlines()))
    if not rows or rows[0] != HEADER:
        found = ",".join(rows[0]) if rows else "missing"
        raise Refused(f"{path} line 1: header is {found!r}, not {','.join(HEADER)!r}")

    types = {}
    for number, row in enumerate(rows[1:], 2):
        where = f"{path} line {number}"
        if not row:
            continue
        if len(row) != len(HEADER):
            raise Refused(f"{where}: {len(row)} fields, not {len(HEADER)}")
        device, gate, rule, model = row
        if device not in devices:
            raise Refused(f"{where}: device {device} is not in {source}")
        if device in types:
            raise Refused(f"{where}: second row for device {device}")
        if gate not in ("0", "1"):
            raise Refused(f"{where}: device {device} has gate level {gate!r}, not 0 or 1")
        if rule not in RULES:
            raise Refused(f"{where}: device {device} has rule {rule!r}, none of {', '.join(RULES)}")
        kind = devices[device][1]
        if model not in all_types():
            raise Refused(f"{where}: device {device} has type {model!r}, none of {', '.join(all_types())}")
        if polarity(model) != kind:
            raise Refused(f"{where}: device {device} is a {kind} and cannot take the type {model}")

        # Rules 1 and 2 give an off device the high-Vth type; every other device is low-Vth.
        low, high = TYPES[kind]
        if rule == "low" and model != low:
            raise Refused(f"{where}: device {device} under rule low must be {low}, not {model}")
        if rule != "low" and model != high:
            raise Refused(f"{where}: device {device} under rule {rule} must be {high}, not {model}")
        if rule != "low" and gate != OFF_GATE[kind]:
            raise Refused(f"{where}: device {device} is on with its gate at {gate}, so rule {rule} cannot apply")
        types[device] = model

    missing = [device for device in devices if device not in types]
    if missing:
        raise Refused(f"{path}: has no row for device {', '.join(missing)} of {source}")
    return types


# TARGET SCHEMATIC

def target_text(source, source_library, target_library, table):
    prefix = f"{source_library}__"
    lines, name, devices = read_source(source, prefix)
    types = read_table(table, source, devices) if table else {}
    target = f"{target_library}__{name[len(prefix):]}"

    out = [f"* Generated by tools/apply_remap.py from {source}; do not edit."]
    models = {index: types.get(device) for device, (index, _) in devices.items()}
    for index, line in enumerate(lines):
        words = line.split()
        if models.get(index):
            line = replace_word(line, 5, models[index])
        elif words and words[0].upper() in (".SUBCKT", ".ENDS") and len(words) > 1:
            line = replace_word(line, 1, target)
        out.append(line)
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="apply_remap.py", description="Write a target schematic from a source CDL and its remap table."
    )
    parser.add_argument("source", help="source CDL")
    parser.add_argument("--from", dest="source_library", required=True, help="source library, the subckt prefix")
    parser.add_argument("--to", dest="target_library", required=True, help="target library")
    parser.add_argument("--out", required=True, help="target CDL")
    parser.add_argument("--table", help="remap table CELL.csv; without it every type is kept")
    arguments = parser.parse_args(argv)

    try:
        for library in (arguments.source_library, arguments.target_library):
            if not LIBRARY.fullmatch(library):
                raise Refused(f"library {library!r} is not a name")
        text = target_text(arguments.source, arguments.source_library, arguments.target_library, arguments.table)
    except Refused as error:
        print(f"apply_remap.py: {error}", file=sys.stderr)
        return 1

    # Write through a temporary file, so that a failed write leaves no half schematic.
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(out.name + ".tmp")
    temporary.write_text(text, encoding="utf-8")
    os.replace(temporary, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
