import argparse
import shutil
import sys
from pathlib import Path

from mixvth.errors import BuildError


def _clear(folders):
    for folder in folders:
        if folder.exists():
            shutil.rmtree(folder)


def _library(args):
    from mixvth import library, rules
    from mixvth.compact import RuleValues

    table = rules.load(Path(args.rules))
    return library.load(args.lib, table, build=Path(args.build)), table, RuleValues(table)


# SUBCOMMANDS

def run_kit(args):
    from mixvth import rules

    for path in rules.kit_files():
        print(path)


def run_rules(args):
    from mixvth import rules

    kit_tech, kit_deck = (None, None) if args.tech and args.deck else rules.kit_files()
    tech = Path(args.tech) if args.tech else kit_tech
    deck = Path(args.deck) if args.deck else kit_deck
    table = rules.build_table(tech, deck)
    table.write(Path(args.out))
    print(f"mixvth rules: {len(table.rules)} rules, {len(table.layers)} layers in {args.out}")


def run_generate(args):
    from mixvth import generate, library

    # A failed build must leave no earlier layout or view of this library behind.
    _clear(library.build_folders(args.lib, args.build))
    lib, _, values = _library(args)
    out = lib.folder("gds")
    written = generate.generate_library(lib, values, out, cells=args.cells or None)
    print(f"mixvth generate: {len(written)} cells of {lib.name} in {out}")


def run_views(args):
    from mixvth import characterise, liberty, library, views

    lib, table, _ = _library(args)
    if args.kind in ("site", "tracks"):
        # The site LEF and the tracks file come from the template alone.
        out = lib.folder("site")
        if args.kind == "site":
            path, text = out / f"{lib.site}.lef", views.site_lef_text(lib.frame)
        else:
            path, text = out / "tracks.tcl", views.tracks_text(lib.frame, lib.frame.tech_lef)
        path.unlink(missing_ok=True)
        out.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"mixvth views {args.kind}: {path}")
        return

    _clear([folder for folder in library.build_folders(args.lib, args.build) if folder.name == args.kind])
    timing = None
    if args.kind == "verilog" and not args.no_timing:
        settings = characterise.load_settings(lib)
        path = lib.folder("lib") / f"{settings.typical}.lib"
        if not path.exists():
            raise BuildError(f"{path}: Liberty not found; the specify delays come from it")
        timing = (liberty.read(path), settings.specify_point)
    written = views.write_views(args.kind, lib, table, cells=args.cells or None, timing=timing)
    print(f"mixvth views {args.kind}: {len(written)} files in {lib.folder(args.kind)}")


def run_characterise(args):
    from mixvth import characterise

    lib, _, _ = _library(args)
    _clear([lib.folder("lib"), lib.folder("characterise")])
    settings = characterise.load_settings(lib)
    written = characterise.write_libraries(lib, settings, cells=args.cells or None, workers=args.workers)
    print(f"mixvth characterise: {len(written)} Liberty files in {lib.folder('lib')}")


def run_retarget(args):
    from mixvth import library, retarget, rules, views
    from mixvth.compact import RuleValues

    table = rules.load(Path(args.rules))
    values = RuleValues(table)
    source = library.load(args.source, table, build=Path(args.build))
    target = library.load(args.to, table, build=Path(args.build))

    if args.gds is None:
        if args.cdl or args.out:
            raise BuildError("--cdl and --out go with a GDS file from outside the cell table")
        _clear(library.build_folders(target.name, args.build))
        results = retarget.retarget_library(source, target, values, target.folder("gds"), cells=args.cells or None)
        print(retarget.summary(results))
        return

    # A cell from outside the cell table
    if not args.cdl or not args.out:
        raise BuildError("a GDS file from outside the cell table needs --cdl and --out")
    if args.cells:
        raise BuildError("--cells names cells of the table, not of a GDS file")
    gds = Path(args.gds)
    if not gds.exists():
        raise BuildError(f"{gds}: layout not found")
    name = retarget.top_cell_name(gds)
    entry = retarget.outside_entry(Path(args.cdl), name)
    out = Path(args.out)
    for view in (out / f"{name}.gds", out / f"{name}.lef"):
        view.unlink(missing_ok=True)
    result = retarget.retarget_cell(
        gds, name, name, Path(args.cdl), source.frame, target.frame, values, entry["ports"], outputs=entry["outputs"]
    )
    out.mkdir(parents=True, exist_ok=True)
    result.writer.write(out / f"{name}.gds")
    try:
        lef = views.lef_text(out / f"{name}.gds", entry, target.site, table)
    except BuildError:
        (out / f"{name}.gds").unlink()
        raise
    (out / f"{name}.lef").write_text(lef)
    print(retarget.summary([result]))


def run_tap_tie(args):
    from mixvth import benches, rules

    table = rules.load(Path(args.rules))
    tech = Path(args.tech) if args.tech else rules.kit_files()[0]
    if args.netlist:
        benches.same_cell(args.gds, args.netlist, table, cell=args.cell)
    ties = benches.well_ties(args.gds, table, benches.kit_resistance(tech), cell=args.cell)
    for tie in ties.values():
        print(f"{tie.kind}_ohm = {tie.ohm:.1f}")


def run_kit_compare(args):
    from mixvth import characterise, kit_compare, library, rules

    lib = library.load(kit_compare.LIBRARY, rules.load(Path(args.rules)), build=Path(args.build))
    settings = characterise.load_settings(lib)
    extracted = Path(args.extracted) if args.extracted else Path(args.build) / "extracted"
    out = Path(args.out) if args.out else Path(args.build) / "kit_compare"
    command = f"mixvth kit-compare --rules {args.rules} --build {args.build} --extracted {extracted} --out {out}"
    listed = None if args.pending is None else kit_compare.pending_keys(args.pending)
    rows, path, text = kit_compare.compare(lib, settings, extracted, out, command)
    print(text, end="")
    if listed is None:
        failed = [row for row in rows if not row.passed]
        if failed:
            raise BuildError(f"{len(failed)} of {len(rows)} bounds of issue 9 fail; the table is in {path}")
        return
    problems = kit_compare.verdict(rows, lib.name, listed)
    if problems:
        raise BuildError("; ".join(problems))
    open_rows = sum(not row.passed for row in rows)
    print(f"mixvth kit-compare: {open_rows} bounds open, each listed in {args.pending}")


def run_summary(args):
    import klayout.db as db

    from mixvth import benches, library, rules

    table = rules.load(Path(args.rules))
    boundary_layer = table.layer("prbndry")
    for name in args.libs:
        lib = library.load(name, table, build=Path(args.build))
        print(f"{name}:")
        for cell in lib.cells:
            path = lib.folder("gds") / f"{lib.cell_name(cell)}.gds"
            layout, top = benches.read_layout(path, lib.cell_name(cell))
            box = db.Region(top.begin_shapes_rec(layout.layer(*boundary_layer))).bbox()
            if box.empty():
                raise BuildError(f"{path}: {lib.cell_name(cell)} has no prBoundary")
            width, height = box.width() * layout.dbu, box.height() * layout.dbu
            print(f"  {lib.cell_name(cell):24} {width:5.2f} x {height:4.2f} um  {width * height:6.2f} um2")


def parser():
    top = argparse.ArgumentParser(prog="mixvth")
    steps = top.add_subparsers(dest="step", required=True)

    p = steps.add_parser("kit", help="print the kit's Magic tech file and KLayout deck")
    p.set_defaults(run=run_kit)

    p = steps.add_parser("rules", help="read the kit's Magic tech file and KLayout deck")
    p.add_argument("--tech")
    p.add_argument("--deck")
    p.add_argument("--out", default="build/rules.json")
    p.set_defaults(run=run_rules)

    p = steps.add_parser("generate", help="draw source cells from their sticks")
    p.add_argument("--lib", required=True)
    p.add_argument("--rules", default="build/rules.json")
    p.add_argument("--build", default="build")
    p.add_argument("--cells", nargs="+", metavar="CELL")
    p.set_defaults(run=run_generate)

    p = steps.add_parser("views", help="write LEF or Verilog views")
    p.add_argument("kind", choices=["lef", "verilog", "site", "tracks"])
    p.add_argument("--lib", required=True)
    p.add_argument("--rules", default="build/rules.json")
    p.add_argument("--build", default="build")
    p.add_argument("--cells", nargs="+", metavar="CELL")
    p.add_argument("--no-timing", action="store_true", help="Verilog without specify delays, for a library without Liberty")
    p.set_defaults(run=run_views)

    p = steps.add_parser("characterise", help="simulate the extracted cells and write Liberty")
    p.add_argument("--lib", required=True)
    p.add_argument("--rules", default="build/rules.json")
    p.add_argument("--build", default="build")
    p.add_argument("--cells", nargs="+", metavar="CELL")
    p.add_argument("--workers", type=int, help="sessions at once (default: the cores this process may use)")
    p.set_defaults(run=run_characterise)

    p = steps.add_parser("retarget", help="move source cells into the rows of another library")
    p.add_argument("gds", nargs="?", help="one cell from outside the cell table (with --cdl and --out)")
    p.add_argument("--to", required=True, metavar="LIB")
    p.add_argument("--from", dest="source", default="mv272", metavar="LIB")
    p.add_argument("--cdl", help="schematic of the GDS cell")
    p.add_argument("--out", help="folder for the GDS and LEF of the GDS cell")
    p.add_argument("--rules", default="build/rules.json")
    p.add_argument("--build", default="build")
    p.add_argument("--cells", nargs="+", metavar="CELL")
    p.set_defaults(run=run_retarget)

    p = steps.add_parser("tap-tie", help="print the well-tie resistances of a tap cell in ohms")
    p.add_argument("--gds", required=True)
    p.add_argument("--cell")
    p.add_argument("--rules", default="build/rules.json")
    p.add_argument("--tech", help="Magic tech file (default: the kit's)")
    p.add_argument("--netlist", help="extracted netlist that must hold the same cell")
    p.set_defaults(run=run_tap_tie)

    p = steps.add_parser("kit-compare", help="hold mv272 to the kit's cells in diffusion, wiring and delay (issue 9)")
    p.add_argument("--rules", default="build/rules.json")
    p.add_argument("--build", default="build")
    p.add_argument("--extracted", help="folder of the netlists that signoff extract wrote (default: BUILD/extracted)")
    p.add_argument("--out", help="folder of the report and the ngspice runs (default: BUILD/kit_compare)")
    p.add_argument("--pending", help="a failed bound passes as open where this list names it, as signoff/pending")
    p.set_defaults(run=run_kit_compare)

    p = steps.add_parser("summary", help="print the size of every built cell")
    p.add_argument("libs", nargs="+")
    p.add_argument("--rules", default="build/rules.json")
    p.add_argument("--build", default="build")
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
