# Source cell generator

`mixvth.generate` draws each mv272 cell from a stick in `cells/sticks/CELL.toml`.
The stick fixes the order of gates and diffusions, the level of every contact and
wire, and which nets use poly or met1. The generator takes every position in y
from the template and the rule table, and solves the positions in x from the
rules. No coordinate is typed in a stick.

## Rows and slots

The rows `n` and `p` list one token per slot, left to right. Even slots are
diffusion columns and odd slots are gate columns.

| token | in a diffusion slot | in a gate slot |
| --- | --- | --- |
| `NET` | contacted diffusion of NET | not allowed |
| `~NET` | shared diffusion without contact, inside a series stack | not allowed |
| `NET:W` | not allowed | a device with gate NET and width W in um |
| `.` | no diffusion | no device |

Nfets sit on the bottom edge of the n diffusion and pfets on the top edge of the
p diffusion. Devices of unequal W may share a contacted column. The wider device
then keeps poly.7 from the column centre and the narrower gate keeps poly.4, as
the kit's stepped diffusions do.

## Levels

A level names a height. `n0` and `n1` are the contact rows of the n diffusion,
`p0` to `p2` those of the p diffusion. `mid` is the gate contact band that a
0.65 um nfet and a 1.0 um pfet leave between them. `low` and `high` are gate
contacts beside narrow devices, and a wire at `between` touches one at `mid`
and passes both. `strap_n` and `strap_p` are poly wires that carry split gates
sideways, as the kit's ebufn_2 does. `strap_n` clears the widest nfet by poly.4
and `strap_p` clears `strap_n` by poly.2, so a pfet above `strap_p` is at most
0.94 um wide, and `strap_p` passes 0.225 um above a contact at `low`. `via_n` and
`via_p` hold met1 just clear of the rails, and `t0` to `t7` are the pin grid
tracks. Every value follows from
`templates/row272.toml` and the rules it names, and every half of a rule is
rounded up to the kit's manufacturing grid.

## Sections

| section | key | value |
| --- | --- | --- |
| `[contact]` | gate slot, or `SLOT.n` and `SLOT.p` where the two rows hold different gates | `LEVEL`, `LEVEL@SLOT` for a contact beside its gate, `/v` for a tall li1 pad, `poly@LEVEL` for a gate that reaches a poly wire and has no contact |
| `[rows]` | `SLOT.n` or `SLOT.p` | the contact rows to draw, where a wire must pass the column |
| `[li1]`, `[poly]`, `[met1]` | net | polylines of `SLOT:LEVEL` points; in met1 a `*` marks an mcon, in poly a contact up to li1 |
| `[li1]` | net | `box SLOT:LEVEL SLOT:LEVEL`, a filled li1 rectangle between two points |
| `[pin]` | port | `SLOT:tK [tL ...] [wide]`, the pin's column, the tracks where the router may land, and `wide` for a contact-pad-wide li1 patch at each |

A slot may be fractional or negative, such as `2.5` or `-0.5`. It is then a free
column between its neighbours, used for a gate contact beside its gate, a pin or
the end of a box.

## Solving

`mixvth.generate` turns a stick into shapes, and `mixvth.compact` holds what the
retargeter shares with it: the shapes, the rule values in nanometres, the pair
constraints and the solver. Every distinct slot is one variable in x. Each pair of shapes on layers that a
rule binds, and whose heights come closer than the rule, gives a difference
constraint in x with the rule's name. Shapes that span several slots and meet a
shape of another net at the same height are a stick error, because no position
in x can mend them. Every shape also keeps half its layer's spacing from both
side edges, so that any two cells abut in either flip. `mixvth.compact` finds the
least positions. Each pin then has a window, the positions of the router's via
relative to its column that keep the via inside the pin's li1. The leftmost pin
whose window holds no grid line is moved right to the next one, until every
window holds one, and the width is rounded up to whole sites.

Pieces of one net on one layer get no spacing constraint where a third piece of
the net spans both columns and their shared height, as a box does between a drain
column and its pin column. Nitride patches of nearby poly contacts are merged
after placement rather than spaced by npc.2.

### Drains at their least size

Each contacted diffusion of a signal net is held at its least distance from the
gates beside it, which is licon.11 past half the gate and half the contact, or
poly.7 at a width step. The solver can therefore not stretch a drain to reach
the pin grid. The stick instead draws a box from the drain column to a pin
column, so that li1 reaches the grid crossing. Rail diffusions are not held.

### Pins on the router's grid

The template's `[pin_grid]` names the via that the router drops on a pin (the
kit's L1M1_PR, read from the technology LEF), and how many grid crossings an
input and an output pin need. A crossing counts where the via's li1 lies wholly
inside the pin's li1 and its met1 keeps met1.2 from every other net of the cell,
rails included. So the crossings next to the rails never count. Where a pad of
the pin's column reaches into a named crossing's height but not across it, the
generator widens the pad over it. Where nothing reaches, it draws the via's li1
square there. After solving, a cell whose pin has too few crossings is refused,
with the pin named.

### Signal met1

Signal met1 is short and horizontal. A horizontal met1 track is blocked where
met1 comes within half of met1.1 plus met1.2 of it, and `[pin_grid]
signal_met1_tracks` limits the tracks that a cell's signal met1 may block. The
generator refuses a cell over the limit. A cell may carry its own `met1_tracks`
in `cells/cells.toml`, and every such entry stands in `signoff/pending`.

## Refusals

The generator stops a cell with the stick's file, the item and the value, and
writes no GDS of the library, where

- a W is not finite, lies off the manufacturing grid, is under `width_min` or is over its row's maximum;
- a level is not drawn in the template, such as track `t9` in an 8-track row;
- a contacted diffusion has no device beside it;
- a wire point sits on a contact row that its own diffusion does not draw, and the polyline reaches no row that it does draw;
- a shape comes within its spacing rule of a rail, which no position in x can mend;
- a pin has fewer usable grid crossings than the template asks, or its via square touches no li1 of its net;
- signal met1 blocks more horizontal tracks than the template or the cell table allows.

## Templates and cell table

A library takes the one template in `templates/` whose `[row] libraries` names
it. `mixvth.template` loads it into a row frame in nanometres and checks the
frame against the rules: the gate length against poly.1a, the widest devices
against the n-well edge (difftap.8, difftap.9) and, for a row with implant
islands, the island margin against hvtp.2 and lvtn.2 and the gap between the
widest devices against lvtn.9. The hvtp band and the `[select]` bands are the
source generator's, so only `row272.toml` gives them.

Template values are kit conventions of sky130_fd_sc_hd or our own requirements.
A string value is a formula over rules in braces, such as
`"{poly.2} / 2 + {poly.8}"`, which `mixvth.template` evaluates against
`build/rules.json`. Flags are TOML booleans and counts are TOML integers.

In `cells/cells.toml`, functions use Liberty operators. A three-state output
floats while its `three_state` expression is true. The spacer vector gives the
level of each input in the spacer state of dual-rail four-phase logic.

## Views

`mixvth.layout` writes the GDS: the placed shapes, the pins, the row frame with
its rails, wells and implants, the power labels and the TAP. The LEF writer extracts the layout with `mixvth.recover` and writes li1 and met1
of each signal net as its pin, other metal as obstruction, and the antenna areas
of each signal pin. The Verilog writer takes the function and three-state
expression of each cell from `cells/cells.toml`.

Given a Liberty cell read by `mixvth.liberty` and a table point (slew index,
load index, counted from 0), the Verilog writer adds a `specify` block. Each
delay is the table entry at that point in ns.

| Liberty arc | module path |
| --- | --- |
| combinational | `(A => Y) = (cell_rise, cell_fall);` |
| combinational with `when` | the same path after `if (COND)`, with the condition in Verilog operators |
| three_state_enable and three_state_disable from one pin | `(TE_B => Z) = (t01, t10, t0z, tz1, t1z, tz0);` |

In the six-delay path, tz1 and tz0 are the enable arc's cell_rise and cell_fall,
and t0z and t1z the disable arc's. t01 and t10 repeat tz1 and tz0. The
`timescale` precision is the coarsest that holds every delay of the cell, from
1 ps down to 1 fs, and finer digits are rounded to 1 fs. A cell without outputs
gets no `specify` block. A function or enable pin without its arc, a missing
delay table and a negative delay at the point stop the build.

## Results against the kit

Issue 9 holds the redrawn cells to sky130_fd_sc_hd. The figures below come from
commit bb7e42a. Sizes are from `make` (its summary), drain areas, wiring and
delays from `make kit-compare`, which reads the netlists that `signoff extract`
writes for our cells and the kit's, and pin access from `make pin-access`
(`block/pin_access/summary.txt`).

| cell | sites | kit cell | kit sites | signal met1 tracks |
| --- | --- | --- | --- | --- |
| INV_1 | 3 | inv_1 | 3 | 0 |
| AND2_MT | 5 | and2_1 | 5 | 0 |
| MUX2_TG | 10 | mux2_1 | 9 | 1 (mux on t2) |
| EBUFN_2 | 12 | ebufn_2 | 9 | 2 (Z on t1, A on t3) |
| TAP | 1 | tapvpwrvgnd_1 | 1 | 0 |
| FILL | 1 | fill_1 | 1 | 0 |

The drain area of an output is the sum of ad and as over the devices whose
drain or source is that net, for each device type. Issue 9 bounds it at 1.25
times the kit's. An output whose drains and sources all carry an area of 0,
in our netlist or the kit's, fails its rows with the netlist and the net named,
since a ratio to or from 0 means nothing.

| output | nfet (um²) | kit nfet | pfet (um²) | kit pfet |
| --- | --- | --- | --- | --- |
| INV_1 Y | 0.185 | 0.169 | 0.285 | 0.260 |
| AND2_MT X | 0.185 | 0.182 | 0.285 | 0.475 |
| MUX2_TG X | 0.185 | 0.169 | 0.285 | 0.260 |
| EBUFN_2 Z | 0.182 | 0.176 | 0.280 | 0.270 |

EBUFN_2's A-to-Z delays are at tt_027C_1v80, a 50 ps input slew (20 to 80 %)
and 10 fF, with the output enabled. "Within 15 % of each other" is read as the
slower edge at most 1.15 times the faster. We take that ratio only where both
delays are positive. Otherwise the row fails and names the cell and both delays.

| figure | EBUFN_2 | kit ebufn_2 | bound |
| --- | --- | --- | --- |
| A to Z rise (ps) | 132.7 | 179.5 | at most the kit's |
| A to Z fall (ps) | 135.2 | 173.8 | at most the kit's |
| slower over faster edge | 1.019 | 1.033 | at most 1.15 |
| wiring capacitance (fF) | 7.18 | 6.12 | at most the kit's |

OpenROAD's `pin_access`, on one row that holds each cell once between kit
inverters, with the kit's technology LEF and the sky130hd tracks, found an
access point for all 12 signal pins, and every preferred access point lies on
the track grid.

Not met, and listed in `signoff/pending`:

- EBUFN_2's wiring capacitance. The cell is three sites wider than the kit's
  ebufn_2, so its rail, well and body capacitance is larger. Z runs on met1
  next to the VGND rail and couples 0.61 fF to VGND, where the kit's Z couples
  0.01 fF.
- EBUFN_2's signal met1 blocks two tracks. Its output pfets and nfets sit at
  the two ends, so Z crosses the predrivers, and A crosses the strip of the
  TE_B inverter's output. `cells/cells.toml` gives the cell `met1_tracks = 2`.

### The folded EBUFN_2

Issue 9 asks for EBUFN_2 folded, with narrow predriver devices under and over
the output devices, Z's drains side by side and one met1 track. We have not
found such a stick. The strap levels and the contacts on poly wires were added
for it, and these are the limits that the searches met.

- A 1.0 um output pfet leaves its column no room for `strap_p` or for the
  contact of a device under it, so the output pfets become 0.94 um and join on
  `strap_p`. The output
  nfets join on `strap_n`, or take a contact at `mid` under a 0.42 um pfet.
- A strap passes only drain columns and gates of its own net, so the up and
  down contacts must sit next to the output devices.
- The NAND2 output drives the pfets and the NOR2 output the nfets. Where the
  output stage sits between the two, A and one of te and TE_B both cross the Z
  strip at the same x, which needs two met1 tracks.
- Where the stage sits at one end, the up and down contacts need a gap of
  their own, about 0.5 um wider than a shared diffusion, and the up and down
  drains of the predrivers cross. We estimate 11 sites with one met1 jumper for
  the best such order, and did not draw it.
