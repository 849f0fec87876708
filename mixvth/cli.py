import argparse
import os
import sys
from pathlib import Path

from mixvth.errors import BuildError


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BuildError("PDK_ROOT is not set")
    return Path(root) / os.environ.get("PDK", "sky130A")


# SUBCOMMANDS

def run_rules(args):
    from mixvth import rules

    kit = None if args.tech and args.deck else kit_root()
    tech = Path(args.tech) if args.tech else kit / "libs.tech/magic/sky130A.tech"
    deck = Path(args.deck) if args.deck else kit / "libs.tech/klayout/drc/sky130A_mr.drc"
    table = rules.build_table(tech, deck)
    table.write(Path(args.out))
    print(f"mixvth rules: {len(table.rules)} rules, {len(table.layers)} layers in {args.out}")


def run_generate(args):
    from mixvth import generate

    written = generate.generate_library(
        library=args.lib,
        rules_path=Path(args.rules),
        out_dir=Path(args.out),
        cells=args.cells or None,
    )
    print(f"mixvth generate: {len(written)} cells of {args.lib} in {args.out}")


def run_views(args):
    from mixvth import views

    written = views.write_views(
        kind=args.kind,
        library=args.lib,
        gds_dir=Path(args.gds),
        out_dir=Path(args.out),
        rules_path=Path(args.rules),
        cells=args.cells or None,
    )
    print(f"mixvth views {args.kind}: {len(written)} files in {args.out}")


def run_summary(args):
    import klayout.db as db

    from mixvth import rules

    table = rules.load(Path(args.rules))
    for library in args.libs:
        print(f"{library}:")
        for path in sorted(Path(f"build/{library}/gds").glob("*.gds")):
            layout = db.Layout()
            layout.read(str(path))
            cell = layout.top_cell()
            boundary = db.Region(cell.begin_shapes_rec(layout.layer(*table.layer("prbndry")))).bbox()
            width, height = boundary.width() * layout.dbu, boundary.height() * layout.dbu
            print(f"  {cell.name:24} {width:5.2f} x {height:4.2f} um  {width * height:6.2f} um2")


def parser():
    top = argparse.ArgumentParser(prog="mixvth")
    steps = top.add_subparsers(dest="step", required=True)

    p = steps.add_parser("rules", help="read the kit's Magic tech file and KLayout deck")
    p.add_argument("--tech")
    p.add_argument("--deck")
    p.add_argument("--out", default="build/rules.json")
    p.set_defaults(run=run_rules)

    p = steps.add_parser("generate", help="draw source cells from their sticks")
    p.add_argument("--lib", default="mv272")
    p.add_argument("--rules", default="build/rules.json")
    p.add_argument("--out", default="build/mv272/gds")
    p.add_argument("--cells", nargs="+", metavar="CELL")
    p.set_defaults(run=run_generate)

    p = steps.add_parser("views", help="write LEF or Verilog views")
    p.add_argument("kind", choices=["lef", "verilog"])
    p.add_argument("--lib", default="mv272")
    p.add_argument("--gds", default="build/mv272/gds")
    p.add_argument("--rules", default="build/rules.json")
    p.add_argument("--out", required=True)
    p.add_argument("--cells", nargs="+", metavar="CELL")
    p.set_defaults(run=run_views)
    p = steps.add_parser("summary", help="print the size of every built cell")
    p.add_argument("libs", nargs="+")
    p.add_argument("--rules", default="build/rules.json")
    p.set_defaults(run=run_summary)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except BuildError as error:
        print(f"mixvth {args.step}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
