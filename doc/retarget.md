# Retargeting into 12-track rows

`mixvth retarget --to mv12t` moves each signed-off mv272 cell into the 4.08 um
row of `templates/track12.toml`. The cell keeps its width, every device keeps
its W and L, and every device takes the type of a threshold plan. In this step
the plan is the source's own, so every pfet stays `sky130_fd_pr__pfet_01v8_hvt`
and every nfet `sky130_fd_pr__nfet_01v8`. The remap of issue 11 and the
compaction of issue 19 come later, and `signoff/pending` lists both.

## Design

Each cell passes through five steps in `mixvth/retarget.py`.

1. Recovery. `mixvth.recover` extracts the source GDS with klayout.db and pairs
   every drawn device with its schematic device through the comparer's matches.
2. Cut search. `mixvth.stretch` finds the horizontal cuts and the move at each.
3. Stretch. Every point above a cut moves up by the cut's move, and the frame is
   redrawn for the target row.
4. Implant islands. `mixvth.implants` draws an island around each gate that the
   plan gives a high-Vth pfet or a low-Vth nfet.
5. Invariant. The written layout is extracted again and paired with the source
   schematic under the plan's types. Any difference refuses the cell, and so
   does a signal pin that has lost the grid crossings that the source generator
   asks of it.

The library command writes no GDS until every cell has passed, and it clears
`build/mv12t/` first. A refused cell therefore leaves no GDS, LEF or Verilog.

## Recovery

Recovery uses MOS4 extractors on the source layout, as the generator's own
check does: pfet in n-well, nfet outside it, hvtp and lvtn setting the type.
`recover.pair` compares the recovered netlist with `cells/src/CELL.cdl` on
copies of both. It does not combine parallel devices, so every drawn gate keeps
the name of one schematic line. Parallel fingers, such as MPZ0 and MPZ1 of
EBUFN_2, may pair either way, which changes nothing because both take one type.

A layout that differs from its schematic in count, connection, type, W or L is
refused. The message names the schematic devices and the drawn positions that
the comparer could not match. `tests/cases/recover/MUX2_TG_pairing.csv` gives
every MUX2_TG device with its gate centre, labelled by reading each circuit, and
`tests/test_recover.py` holds `pair` to it.

## Cut search

A cut at height y moves every point above y and none at y. A cut is legal where
it crosses no gate, no licon1, no mcon and neither li1 rail. The met1 rails are
taken out before the search and redrawn after the stretch, so a cut may cross
them.

The search bounds the move of each point that a rule ties to the target row.

| point | bound | rule |
| --- | --- | --- |
| bottom of a p diffusion | at least the n-well edge plus difftap.8 | difftap.8 |
| bottom of an n-well tap | at least the n-well edge plus difftap.10 | difftap.10 |
| top of an n diffusion | at most the n-well edge less difftap.9 | difftap.9 |
| top of a substrate tap | at most the n-well edge less difftap.11 | difftap.11 |
| top of a gate that takes an island | island top at least half of hvtp.2 or lvtn.2 below the top edge | hvtp.3, lvtn.4b, hvtp.2, lvtn.2 |
| source nsdm band edge, 1.015 um | exactly to 1.695 um | `[select]` of `templates/track12.toml` |
| source psdm band edge, 1.355 um | exactly to 2.375 um | `[select]` of `templates/track12.toml` |
| every signal label | on the 0.34 um track grid | pin grid |

Every move is a whole number of 0.34 um tracks, so the labels and the li1 pins
stay on the grid, and the moves add up to the 1.36 um between the two row
heights. The n-well edge is the template's 2.04 um.

The move of a point is a step function of its height. We therefore search by a
dynamic programme over the bounded heights in order, with the move reached so
far as the state. Between two bounded heights the move may grow only where a
legal cut exists, and there the cheapest one is taken. A cut costs the area that
it adds to signal wires of poly, li1, met1 and diffusion, so the search prefers
to stretch supply wires and field poly over the nets that switch. On a tie the
lower cut wins.

The select band edges are held because cells of one row must meet with their
nsdm and psdm at the same heights. A trial run in this work without that bound,
not committed, let each cell choose its own cuts. It put the TAP's psdm 0.04 um
from its neighbours' psdm, and the drc and abutment checks of `signoff` failed
on psdm.1.

### Cuts of the central cells

`taskset -c 0 make gds LIB=mv12t` at commit 92cbde1 chose these cuts. Each cut is at
a source height, and the move applies to everything above it.

| cell | cut 1 (um) | move | cut 2 (um) | move | cut 3 (um) | move |
| --- | --- | --- | --- | --- | --- | --- |
| INV_1, MUX2_TG, EBUFN_2 | 0.085 | 0.68 | 1.325 | 0.34 | 2.615 | 0.34 |
| AND2_MT | 0.085 | 0.68 | 1.015 | 0.34 | 2.615 | 0.34 |
| TAP | 0.085 | 0.68 | 1.250 | 0.34 | 1.395 | 0.34 |
| FILL | 0.085 | 0.68 | 1.015 | 0.34 | 1.355 | 0.34 |

The n diffusions move 0.68 um and the p diffusions 1.02 um. In the study of the
stretch (Stretch of the central cells into 4.08 um rows) the n diffusions stayed
where they were and the p-to-n gap took 1.02 um. Both pass. The search moves the
n diffusions up because the cut below them crosses VGND straps and poly end-caps
only, while a cut in the gap lengthens every gate line and output column.

In the built cells the n diffusions end 0.475 um below the n-well edge (0.34 um
needed), the p diffusions start 0.465 um above it (0.18 um needed), and the
islands end 0.205 um below their limit under the top edge.

## Frame

The stretch carries everything but the frame. The li1 rails and the rail mcons
move whole, since no cut crosses them. The retargeter then draws the met1 rails
of 0.48 um at both row edges, the n-well from 2.04 um to 0.19 um above the row,
`areaid.sc`, `prBoundary`, and the power pins and labels as the generator does.
The source's hvtp band is removed.

## Implant islands

Each gate that the plan makes `pfet_01v8_hvt` gets hvtp, and each gate that it
makes `nfet_01v8_lvt` gets lvtn.

- The gate is grown by its enclosure, hvtp.3 or lvtn.4b (0.18 um).
- Islands of one layer that come closer than hvtp.2 or lvtn.2 (0.38 um) merge.
- An island narrower than hvtp.1 or lvtn.1a (0.38 um) is widened about its centre.
- Each island must stay half of hvtp.2 or lvtn.2 inside all four cell edges.
- Each gate must stay half of hvtp.4, lvtn.3a, lvtn.3b and lvtn.9 inside both
  side edges, so that no neighbour's islands can reach it. Half of lvtn.9
  (0.37 um) binds.

The kit's Magic tech file has no DRC rule for the enclosure. Its `cifoutput`
writes HVTP and LVTN by growing the device types by 180 nm first, so the rule
table reads hvtp.3 and lvtn.4b from that grow. The kit's `sky130A.lydrc` deck
names both rules with 0.18 um, and `tests/test_rules.py` compares the two. The
plan's Rule table section does not name this source, and `signoff/pending`
holds that as `plan:text:rule_sources`.

A gate or island too near an edge refuses the cell with the rule named. The
central cells all pass. Their tightest gate is 0.42 um from a side edge
(MUX2_TG and EBUFN_2) and their tightest island 0.24 um.

## Invariant

After stretch and islands the retargeter extracts its own output and pairs it
with the source schematic renamed to the target cell, with each device's model
replaced by the plan's. The pairing fails on any change in count, connection,
W, L or type, and the cell is refused with the devices named. This is the
retargeter's own refusal. LVS stays with `signoff run`.

The stretch only lengthens shapes in y, so a via that fit a pin's li1 still
fits. The retargeter checks it all the same on its output, with the generator's
pin rule: every input keeps one grid crossing and every output two where the
router's L1M1_PR lands wholly in the pin's li1 and keeps met1.2 from the met1 of
every other net.

## Cells from outside the cell table

    mixvth retarget CELL.gds --cdl CELL.cdl --to mv12t --out DIR

This moves one 2.72 um cell of another library. The GDS must hold one top cell
with the schematic's subckt name. The command writes `DIR/CELL.gds` and
`DIR/CELL.lef`, whose pins take their direction from the schematic: a port that
reaches gates only is an input.

The retargeter takes any Manhattan shape on diff, tap, poly, licon1, li1, mcon,
met1, nwell, hvtp, lvtn, npc, nsdm, psdm, areaid.sc and prBoundary, with pins
and labels on li1, met1, nwell and pwell. `make outside` builds
`vendor__AND2_JOG`, a copy of AND2_MT with a poly jog and an L-shaped li1 piece
(`tests/cases/retarget/other_hands.py`), retargets it, and runs the drawn checks
of `signoff` on it beside the mv12t TAP in
`tests/cases/retarget/other_hands_mv12t.toml`. `make check` runs it.

## Refusals

| input | message names |
| --- | --- |
| a source GDS that does not match its schematic | the cell and the devices that do not pair |
| a shape that is not Manhattan | the cell, the shape and its layer |
| a shape on another layer | the cell and the layer |
| a template whose n-well edge cannot hold the source devices | the cell and the two rules whose bounds meet |
| a band with no legal cut | the cell, the band's two heights and the rule that needs the move |
| a plan that names a device the cell lacks, or leaves one out | the cell and the device |
| a pin off the track grid | the cell and the pin |
| a pin that loses its grid crossings | the cell and the pin |
| a cell whose output breaks the invariant | the cell and the devices |

`tests/test_retarget.py` holds a case of the mismatch, the bevel, the two
templates, the band, the plan, the lost crossings and the invariant.
`tests/test_stretch.py` holds the other layer, the pin off the grid, the bounds
and the search, and `tests/test_implants.py` the islands, each with cases just
past its limits.

## Views

| view | where | made by |
| --- | --- | --- |
| GDS | `build/mv12t/gds/` | `mixvth retarget` |
| LEF | `lef/mv12t/` | `mixvth views lef`, with `SITE mv12t_site` |
| site LEF | `lef/mv12t_site.lef` | `mixvth views site`, from the template |
| tracks file | `block/mv12t/tracks.tcl` | `mixvth views tracks`, li1 from the template and met1 to met5 from the kit's technology LEF |
| Verilog | `cells/verilog/mv12t/` | `mixvth views verilog --no-timing`, since mv12t has no Liberty yet |
| schematic | `cells/mt/` | `tools/apply_remap.py`, every type kept |

`make update-views LIB=mv12t` copies the built views over the committed ones,
and the `[[rebuilt]]` entries of `signoff/mv12t.toml` hold them equal.

## Time

Retargeting the six cells took 1.60 s in the summary of
`taskset -c 0 make gds LIB=mv12t` at commit 92cbde1, on one core. The issue
allows 10 s, and `tests/test_stretch.py` holds the library to it.

## Not done here

- The stretch moves nothing in x, and no compaction runs. Gate-to-gate implant
  rules between unlike types (hvtp.4, lvtn.3a, lvtn.3b, lvtn.9) are not placed
  by the search. They bind nothing under the source plan, and issue 19's
  compactor takes them.
- No mv12t Liberty exists, so the liberty and arcs checks stand in
  `signoff/pending`, and the Verilog has no specify block.
