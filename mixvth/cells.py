import ast
import re
import tomllib
from pathlib import Path

from mixvth.errors import BuildError

KINDS = ("logic", "tap", "fill")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
EXPRESSION = re.compile(r"[A-Za-z0-9_!&|^() ]+$")


def _fail(path, cell, why):
    raise BuildError(f"{path}: {cell}: {why}")


def load(path):
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BuildError(f"{path}: cell table not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BuildError(f"{path}: cell table does not parse: {error}") from None

    table = {}
    for cell, entry in raw.items():
        if not isinstance(entry, dict):
            _fail(path, cell, "is not a table")
        known = {"libraries", "kind", "ports", "inputs", "outputs", "function", "three_state", "spacer", "sites", "about"}
        for key in entry:
            if key not in known:
                _fail(path, cell, f"unknown key {key}")
        if entry.get("kind") not in KINDS:
            _fail(path, cell, f"kind must be one of {', '.join(KINDS)}")
        if not isinstance(entry.get("libraries"), list) or not entry["libraries"]:
            _fail(path, cell, "libraries is missing")
        if not isinstance(entry.get("ports"), str):
            _fail(path, cell, "ports is missing")

        ports = entry["ports"].split()
        inputs = entry.get("inputs", "").split()
        outputs = entry.get("outputs", "").split()
        for pin in inputs + outputs:
            if pin not in ports:
                _fail(path, cell, f"pin {pin} is not in ports")
        for port in ports:
            if port not in inputs + outputs and port not in SUPPLIES:
                _fail(path, cell, f"port {port} has no direction")

        function = entry.get("function", {})
        if entry["kind"] == "logic":
            if sorted(function) != sorted(outputs):
                _fail(path, cell, "function must give every output")
            spacer = entry.get("spacer", {})
            if sorted(spacer) != sorted(inputs):
                _fail(path, cell, "spacer must give every input")
            for pin, level in spacer.items():
                if isinstance(level, bool) or level not in (0, 1):
                    _fail(path, cell, f"spacer level of {pin} is not 0 or 1")
        for output, expression in list(function.items()) + list(entry.get("three_state", {}).items()):
            if output not in outputs:
                _fail(path, cell, f"{output} is not an output")
            if not isinstance(expression, str) or not EXPRESSION.match(expression):
                _fail(path, cell, f"expression of {output} is garbled")
            try:
                ast.parse(expression.replace("!", "~"), mode="eval")
            except SyntaxError:
                _fail(path, cell, f"expression of {output} is garbled")
            for name in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expression):
                if name not in inputs:
                    _fail(path, cell, f"expression of {output} names {name}, which is no input")

        table[cell] = dict(entry, ports=ports, inputs=inputs, outputs=outputs, function=function)
    return table
