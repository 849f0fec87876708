import ast
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from mixvth.errors import BuildError

RULE_REFERENCE = re.compile(r"\{([^{}]+)\}")
NM_PER_UM = 1000


def to_nm(value_um):
    return int(round(value_um * NM_PER_UM))


# FORMULAS

def evaluate(text, rules, where):
    """Value in um of a template formula such as "{poly.2} / 2 + {poly.8}"."""
    from mixvth.rules import resolve

    if re.search(r"[A-Za-z_]", RULE_REFERENCE.sub("", text)):
        raise BuildError(f"{where}: formula {text!r} holds something other than numbers, rules and + - * /")
    names = []

    def substitute(match):
        names.append(match.group(1).strip())
        return f"_r{len(names) - 1}"

    expression = RULE_REFERENCE.sub(substitute, text)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise BuildError(f"{where}: formula {text!r} does not parse") from error
    values = {f"_r{index}": resolve(rules, name, where) for index, name in enumerate(names)}
    return _arithmetic(tree.body, values, f"{where}: formula {text!r}")


def _arithmetic(node, values, where):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name) and node.id in values:
        return float(values[node.id])
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -_arithmetic(node.operand, values, where)
    if isinstance(node, ast.BinOp):
        left = _arithmetic(node.left, values, where)
        right = _arithmetic(node.right, values, where)
        if isinstance(node.op, ast.Add):
            return left + right
        if isinstance(node.op, ast.Sub):
            return left - right
        if isinstance(node.op, ast.Mult):
            return left * right
        if isinstance(node.op, ast.Div):
            return left / right
    raise BuildError(f"{where} holds something other than numbers, rules and + - * /")


# TEMPLATE

@dataclass
class Template:
    path: Path
    values: dict

    def um(self, section, key):
        try:
            return self.values[section][key]
        except KeyError:
            raise BuildError(f"{self.path}: [{section}] has no {key}") from None

    def nm(self, section, key):
        value = self.um(section, key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BuildError(f"{self.path}: [{section}] {key} is not a number")
        return to_nm(value)

    def text(self, section, key):
        value = self.um(section, key)
        if not isinstance(value, str):
            raise BuildError(f"{self.path}: [{section}] {key} is not a name")
        return value


def load(path, rules):
    path = Path(path)
    try:
        raw = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BuildError(f"{path}: template not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BuildError(f"{path}: template does not parse: {error}") from None

    values = {}
    for section, items in raw.items():
        if not isinstance(items, dict):
            raise BuildError(f"{path}: {section} is not a section")
        values[section] = {}
        for key, value in items.items():
            where = f"{path} [{section}] {key}"
            if isinstance(value, str) and RULE_REFERENCE.search(value):
                value = evaluate(value, rules, where)
            values[section][key] = value
    return Template(path, values)
