import re
from dataclasses import dataclass
from pathlib import Path

from mixvth import cells as cell_table
from mixvth.errors import BuildError
from mixvth.files import read_toml
from mixvth.template import Frame, load_frame

ROOT = Path(__file__).resolve().parent.parent
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")
VIEWS = ("gds", "lef", "lib", "verilog")


@dataclass(frozen=True)
class Library:
    name: str
    frame: Frame
    cells: dict
    root: Path
    build: Path
    table_path: Path

    @property
    def site(self):
        return self.frame.site

    def cell_name(self, cell):
        return f"{self.name}__{cell}"

    def folder(self, view):
        return self.build / self.name / view

    def stick(self, cell):
        return self.root / "cells" / "sticks" / f"{cell}.toml"


def build_folders(name, build):
    """The library's view folders under build, for a name that can't reach outside it."""
    if not NAME.match(name):
        raise BuildError(f"library name {name!r} is not a plain name")
    return [Path(build) / name / view for view in VIEWS]


def template_of(name, root):
    """The one template whose [row] libraries lists the library."""
    found = []
    for path in sorted((root / "templates").glob("*.toml")):
        raw = read_toml(path, "template")
        libraries = raw.get("row", {}).get("libraries", []) if isinstance(raw.get("row"), dict) else []
        if isinstance(libraries, list) and name in libraries:
            found.append(path)
    if not found:
        raise BuildError(f"no template in {root / 'templates'} lists library {name}")
    if len(found) > 1:
        raise BuildError(f"library {name} is listed by more than one template: {', '.join(map(str, found))}")
    return found[0]


def load(name, rules, root=None, build=None):
    root = Path(root or ROOT)
    build_folders(name, build or root / "build")
    frame = load_frame(template_of(name, root), rules)
    table_path = root / "cells" / "cells.toml"
    table = cell_table.load(table_path)
    cells = {cell: entry for cell, entry in table.items() if name in entry["libraries"]}
    if not cells:
        raise BuildError(f"{table_path}: no cell lists library {name}")
    return Library(name, frame, cells, root, Path(build or root / "build"), table_path)
