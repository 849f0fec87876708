import argparse
import sys
from pathlib import Path

import klayout.db as db

SOURCE_CELL = "mv272__AND2_MT"
CELL = "vendor__AND2_JOG"

# GDS numbers of the kit's drawing layers
POLY = (66, 20)
LI1 = (67, 20)


def um(*values):
    return [round(value * 1000) for value in values]


def box(x0, y0, x1, y1):
    return db.Box(*um(x0, y0, x1, y1))


def polygon(*points):
    return db.Polygon([db.Point(*um(x, y)) for x, y in points])


# SHAPES

# The A gate line leaves its n gate, steps 0.2 um left in the gap between the
# diffusions and rises into its contact pad, which joins the p gate above.
# The step keeps 0.09 um from the n diffusion and 0.28 um from the B gate line.
POLY_REMOVED = box(0.45, 0.895, 0.60, 1.365)
POLY_JOG = polygon((0.25, 0.745), (0.60, 0.745), (0.60, 0.895), (0.40, 0.895), (0.40, 1.45), (0.25, 1.45))

# An L of li1 on the inner nand net, hung below its wire from the A diffusion
# to the output gate contact. It keeps 0.19 um from the nand column and 0.2 um
# from the VGND tab, and covers no licon.
LI1_L = polygon((0.585, 0.585), (1.185, 0.585), (1.185, 0.755), (0.755, 0.755), (0.755, 1.16), (0.585, 1.16))
LI1_JOINED = box(0.585, 1.075, 0.755, 1.16)


def edit(layout, cell):
    poly = layout.layer(*POLY)
    li1 = layout.layer(*LI1)
    poly_region = db.Region(cell.shapes(poly)).merged()
    li1_region = db.Region(cell.shapes(li1)).merged()

    # Refuse a source whose shapes moved, rather than draw a broken cell
    if not (db.Region(POLY_REMOVED) - poly_region).is_empty():
        raise ValueError(f"{cell.name}: the A gate line no longer covers {POLY_REMOVED.to_dtype(layout.dbu)} in poly")
    if not (db.Region(LI1_JOINED) - li1_region).is_empty():
        raise ValueError(f"{cell.name}: the nand wire no longer covers {LI1_JOINED.to_dtype(layout.dbu)} in li1")

    cell.shapes(poly).clear()
    cell.shapes(poly).insert(((poly_region - db.Region(POLY_REMOVED)) + db.Region(POLY_JOG)).merged())
    cell.shapes(li1).insert(LI1_L)


def build(source, out):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(SOURCE_CELL)
    if cell is None:
        raise ValueError(f"{source}: has no cell {SOURCE_CELL}")
    cell.name = CELL
    edit(layout, cell)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{CELL}.gds"
    layout.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Write {CELL}, the built {SOURCE_CELL} with a poly jog and an L of li1.")
    parser.add_argument("--source", required=True, type=Path, help=f"GDS of the built {SOURCE_CELL}")
    parser.add_argument("--out", required=True, type=Path, help="folder for the written GDS")
    args = parser.parse_args(argv)
    try:
        path = build(args.source, args.out)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"other_hands: error: {error}", file=sys.stderr)
        return 2
    print(f"other_hands: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
