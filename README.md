# mixvth_retarget

SKY130 standard cells for dual-rail four-phase logic, and the Python retargeter
that moves them from 2.72 um rows into a 12-track, 4.08 um template while giving
each transistor a threshold type from its state in the spacer phase.

Today the repository builds the source library mv272 (INV_1, AND2_MT, MUX2_TG,
EBUFN_2, TAP and FILL) up to its LEF, Liberty and Verilog views, and retargets
the same six cells into mv12t, the 12-track library, with their source threshold
types and without Liberty yet. The remap, the compactor, the mv272b library and
the routed blocks are planned in `../shared/architecture.md` and listed in
`signoff/pending`.

`doc/generator.md` describes the source cell generator, `doc/retarget.md` the
retargeter, `doc/results.md` the figures of the built libraries, `doc/characterisation.md`
the Liberty and how it is measured, and `doc/benches.md` the testbenches that
stand in for the logic of TAP and FILL. `doc/design_review.rst` lists the review
findings with their fixes and tests.

## Commands

| command | what it does |
| --- | --- |
| `make` | the main job: rule table, mv272 layouts, LEF, extraction, characterisation into Liberty and Verilog views, then the mv12t layouts by the retargeter with their LEF, site LEF, tracks file, Verilog and schematics, and a summary of cell sizes |
| `make check` | the tests: unit tests, the main job, OpenROAD's pin access on a row of the cells, the comparison with the kit's cells, the tests that need the built library, a cell from outside the cell table retargeted and judged by the drawn checks, the pending list, and `signoff run` on every library |

Both commands set up their Python environment in `.venv` on first use, with
pytest and the package installed over the system's Python. `make clean` removes
`build/` and keeps `.venv`.

`make gds LIB=mv272` stops at the layouts, and `make gds LIB=mv12t` builds the
mv272 layouts and retargets them. `make update-views LIB=...` copies freshly
built views over the committed ones. `mixvth retarget CELL.gds --cdl CELL.cdl
--to mv12t --out DIR` moves one 2.72 um cell from outside the cell table. `make pin-access`
rewrites `block/pin_access/summary.txt`, and `make kit-compare` prints the
drain areas, wiring capacitance and EBUFN_2 delays against the kit's cells,
failing on any bound that `signoff/pending` does not list, on any figure that it
could not measure and on a listed `kit:` row that names none of its bounds. A
library's template is the one in
`templates/` whose `[row] libraries` names it, and its cells are those that
`cells/cells.toml` lists for it.

## Tools we need

| tool | used by |
| --- | --- |
| `signoff` | the project's sign-off; its last line is the verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`) |
| Python 3.11 with `venv` and the `klayout` module | the `mixvth` package and its tests |
| GNU Make, Git | the build and CI |
| Icarus Verilog (`iverilog`) | the unit test that compiles the Verilog views |
| ngspice | characterisation, and the unit tests that simulate |
| Magic, Netgen, KLayout | `signoff run`, and `signoff extract`, which writes the netlists that we characterise |
| OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | `make pin-access`, with the sky130hd technology LEF and track set-up |
| the sky130A kit under `$PDK_ROOT` | the rule table and every check |

`.ci/run` installs Make, Git and Icarus Verilog where they are missing, and runs
`make check`.
