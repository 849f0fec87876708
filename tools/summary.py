import sys
from pathlib import Path

import klayout.db as db

from mixvth import rules as rule_table

ROOT = Path(__file__).resolve().parent.parent

rules = rule_table.load(ROOT / "build" / "rules.json")
for library in sys.argv[1:]:
    print(f"{library}:")
    for path in sorted((ROOT / "build" / library / "gds").glob("*.gds")):
        layout = db.Layout()
        layout.read(str(path))
        cell = layout.top_cell()
        boundary = db.Region(cell.begin_shapes_rec(layout.layer(*rules.layer("prbndry")))).bbox()
        width, height = boundary.width() * layout.dbu, boundary.height() * layout.dbu
        print(f"  {cell.name:24} {width:5.2f} x {height:4.2f} um  {width * height:6.2f} um2")
