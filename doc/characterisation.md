# Characterisation

We write the Liberty of each library from our own ngspice runs on the netlists
that `signoff extract` writes to `build/extracted/`. signoff's arcs check
simulates the same netlists again, so a figure that we measured differently
from it shows up there.

## Sessions

`mixvth characterise --lib LIB` runs one ngspice session for each cell and
process. A session loads the kit's combined models once, at the process's
section of `libs.tech/combined/sky130.lib.spice`, and loops over the corners of
that process with `option temp` and the supply sources. Each session runs with
one thread in its own folder, `build/LIB/characterise/CELL__PROCESS/`, which
keeps the deck and the log. A pool runs as many sessions as there are cores.
Each session prints its cell, process, run count and time.

The corners are the `[[corner]]` entries of `signoff/LIB.limits.toml`. The
mv272 Liberty covers tt_027C_1v80 and ss_125C_1v60 only. At 1.6 V the cells are
slower at -40 C than at 125 C, so the ss_125C_1v60 file does not bound delay or
transition over -40 to 125 C, and no mv272 Liberty covers the cold corners. The
grid, the maximum time step and the table point of the Verilog delays are in the
`[characterise]` section of the library's template. A corner name given twice,
a vdd at or below 0 and a temperature that is not finite stop the build with the
corner named, because the second of two equal names would overwrite the first
one's Liberty file.

The deck reads the ports of the cell from the `.subckt` line of its netlist and
wires each port to the node of that name, in the netlist's order. A netlist that
lacks a port of the cell table, has one that the table does not list, or names
one twice stops the cell with those ports named. `mixvth kit-compare` takes the
same deck, so the kit's cells are wired by name too.

| setting | row272 (mv272, mv272b) |
| --- | --- |
| input slews, 20 % to 80 % of a straight ramp | 0.01, 0.04, 0.15, 0.5, 1.5 ns |
| output loads at drive 1 | 0.5, 2, 10, 50, 200 fF |
| maximum time step | 2 ps |
| specify point (slew index, load index) | (1, 1) |
| corner of the specify delays | tt_027C_1v80 |

The loads are multiplied by the cell's `drive` in `cells/cells.toml`, which is 2
for EBUFN_2 and 1 elsewhere.

## Measurements

Every transient starts from an operating point. Each input edge is a straight
ramp over the slew divided by 0.6, followed by 1 ns plus 60 ns/pF of load to
settle, and every edge of a run is measured in its own window.

| figure | how we measure it |
| --- | --- |
| delay | input at 50 % of the supply to output at 50 % |
| transition | output from 20 % to 80 % of the supply, or back |
| arc with several side states | each side state in a run of its own, and the table takes the slowest at each grid point, with the transition of that run |
| three-state enable | the output is driven to the other rail, disabled, its data set, and enabled again |
| three-state disable | the enable pin at 50 % to the channel current of the output devices falling to 10 % of its held value, with the output held 10 % of the supply off its rail (see below) |
| input capacitance | charge from the input source over one rise or fall, with the other inputs at their spacer levels, over the supply |
| three-state output capacitance | the output disabled and driven through 1 kohm over one rise and fall, charge over the supply |
| leakage | supply power from VPWR and VPB at the operating point of every input vector, at ngspice's default gmin of 1e-12 S across every junction, which at 27 C carries more current than the devices leak, so the figures bound the leakage from above |
| energy of an output edge | supply energy in the edge's window, less the leakage of the new state over the window, less C V² of the load where the output rises |
| energy of an input pin | the same, with the other inputs where the pin moves no output |

The Liberty takes the greatest energy over the side states of an arc. The
energy of an enable pin is written by output level: for level 1, rise_power is
the enable to 1 and fall_power the disable from 1, under the data state that
drives the output to 1.

### Disable delays

A disable delay is the time from the enable pin crossing 50 % until the output
stage has let go. We time it on the channel current of the transistors whose
drain or source is the output, read from the netlist.

- One period before the disable edge, a source of 0.1 S starts to hold the
  enabled output, and over 0.1 ns moves it 10 % of the supply off the rail that
  the driver holds. The driver then carries a steady current into it.
- The delay runs from the enable pin at 50 % to the summed channel current of
  the output devices falling to 10 % of its value at the start of the edge.
- ngspice gives each device's current in the device's own sense of conduction,
  so pfets count as driving into the output and nfets out of it. A held current
  of the wrong sense for the edge stops the session.

An enabled driver keeps its current, so it never meets this definition, and
`tests/test_disable.py` holds a three-state buffer whose enable reaches no
predriver to that: its disable measurements find the enable edge and never the
target. The held output leaves the load uncharged, so the tables are flat in
load, as the kit's ebufn_2 tables are.

The plan's Characterisation section times a disable to a move of the output
under a pull that the enabled driver holds within a few percent of its rail. We
tried that first, in scratch decks that are not committed. A 100 kohm pull holds
EBUFN_2 within 3 % at every corner, but then the pull alone takes tens of
picoseconds to move the output by a few percent. At tt, a 40 ps slew and a 1 fF
load, a 5 % move from high read 184 ps, against 128.5 ps by the definition
above, and it grew to 267 ps at 13 fF. `signoff/pending` keeps a row
for the plan's wording.

The hold would add its own current to the energy of the disable edge, so a
disable's energy comes from the disable at the start of the enable run, where
nothing holds the output. A disabled output has no transition of its own. The
disable arcs carry a scalar transition of 0, as OpenSTA wants one.

## Log reading

Every transient prints the temperature that ngspice itself sees (a behavioural
source of `temper`) and the VPWR supply, and every operating point prints both
too. The log reader fails the session, and the build stops, on any of these.

- a log that is empty
- a line with the word error, which ngspice prints for a failed measurement
- an expected figure that is missing, printed twice, not a number or not finite
- a temperature more than 0.01 C from the corner's
- a supply more than 1 mV from the corner's

The deck echoes the name of each run before it. Where ngspice stops a run with
"Timestep too small", or aborts it, the reader names the run and the reason, and
the session keeps the figures of every other run. It runs the stopped ones again
on their own at half the maximum time step, at most twice, and then fails with
the runs named. EBUFN_2 stops this way at a 0.651 ns slew, a slew of the kit's
7 by 7 grid. A scratch script that called `run_session` on slews of 0.282, 0.651
and 1.5 ns and loads of 2, 20 and 60 fF at tt saw 4 of the 9 three-state runs
stop, and the first retry passed. The script ran on the tree of commit df975a5
and is not committed.

A figure that cannot be stops the session with the cell, corner, arc, edge and
grid point named.

- a transition at or below 0
- a delay earlier than the input starts to move, which is half the ramp before
  its midpoint (a negative delay as such is legal at slow inputs, and the kit's
  Liberty has negative disable delays)
- a held disable current of the wrong sense for the edge

The planted fault `hot_run_at_27C` makes the deck simulate every corner above
100 C at 27 C. `tests/test_corner_run.py` runs a session at ss_125C_1v60 on a
hand-written inverter, and the reader stops it, which signoff's faults check
confirms.

## Liberty and Verilog

The Liberty has 50 % delay thresholds, 20 % and 80 % slew thresholds and no
driver waveform, which is the straight ramp. Each timing group is one arc of the
function: a `when` appears only where the side states of an arc differ in sense,
as for the select of MUX2_TG. The area comes from the LEF `SIZE`.
`make update-views` copies `build/LIB/lib/*.lib` to `lib/LIB/`, and signoff's
rebuilt check holds the two within 1 %.

The Verilog views take their `specify` delays from the tt_027C_1v80 Liberty at
the specify point. `doc/generator.md` gives the module paths.

### Limits

Each output carries a `max_capacitance` and a `max_transition` made the way the
kit makes them. `max_capacitance` is the load at which the slowest transition of
the output, over all its arcs, edges and input slews, first reaches the
library's `default_max_transition`, the last slew of 1.5 ns. We draw a straight
line between the two load points around it, and a three-state output has its
own capacitance taken off. `max_transition` is the slowest transition at that
load, which is the limit itself. The writer stops on an output whose slowest
transition stays below the limit at the last load or is past it at the first.
Input pins keep `max_transition` at the last slew.

We read the rule from the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`. In each of
its 451 outputs with transition tables, `max_transition` is the largest entry of
those tables, and `max_capacitance` is the last load point, less the pin's own
capacitance in the 13 three-state outputs. The kit ends its load axis near the
1.5 ns crossing rather than on it, and the largest transition of 438 of the 451
outputs lies between 1.45 and 1.55 ns. On the kit's tables our rule lands within
1.2 % of the figures of and2_1 and ebufn_2, and it refuses inv_1, whose tables
stop at 1.498 ns. `tests/test_liberty.py` keeps inv_1 as a listed miss. The
kit's ss_100C_1v60 Liberty runs its load axis past the limit and puts
`max_capacitance` inside it, and we have not worked out that rule.

Where the slowest transition bends upwards between two load points, the straight
line lies above it and the limit errs low. For INV_1 at tt, a plain ngspice deck
with the written 135.9 fF load gave a slowest transition of 1.453 ns. That deck
is not committed.

`cell_leakage_power` is the mean of the `leakage_power` groups, one for each
input vector. The kit states the mean too, within 0.01 % in 415 of its 416 cells
with leakage groups at tt_025C_1v80 and in all 416 at ss_100C_1v60.

The figures below are those of the committed Liberty at commit 9690fe3, made by
`taskset -c 0,1 make update-views LIB=mv272`. The writer refuses the loads that
ended at 60 fF, because INV_1 reaches only 0.762 ns there.

| cell | max_capacitance tt (fF) | max_capacitance ss (fF) | max_transition tt and ss (ns) | kit cell | kit max_capacitance (fF) | kit max_transition (ns) |
| --- | --- | --- | --- | --- | --- | --- |
| INV_1 | 135.9 | 102.8 | 1.500 | inv_1 | 181.3 | 1.498 |
| AND2_MT | 141.6 | 107.0 | 1.500 | and2_1 | 158.4 | 1.510 |
| MUX2_TG | 141.6 | 106.9 | 1.500 | mux2_1 | 173.0 | 1.504 |
| EBUFN_2 | 280.3 | 210.9 | 1.500 | ebufn_2 | 125.4 | 1.515 |

The kit's figures are at tt_025C_1v80. The kit's figures come from its own
Liberty, which another characterisation made, so these columns compare
characterisations, not cells. INV_1 has the devices of inv_1. `signoff/pending`
holds this as plan:liberty:max_capacitance, and `tests/test_built.py` keeps the
three cells as listed misses against the kit's tt figures.

## Checks of the figures

| figure | compared with |
| --- | --- |
| delays, transitions, capacitances, leakage and energy | signoff's arcs check, which simulates them again |
| delay of INV_1 at one grid point, both edges | a second deck with a pulse source and ngspice's own step control, within 3 % (`tests/test_built.py`) |
| disable delay of EBUFN_2, both edges | a second deck, within 5 % or 2 ps (`tests/test_built.py`): a DC sweep of copies of the output devices gives the gate level at which their current is a tenth of the held one, and a transient times the cell's own gate node to that level |
| specify delays of INV_1 | the Liberty entries at the specify point, read with regular expressions |
| energy, capacitance and leakage arithmetic | hand values in `tests/test_characterise.py` |
| slowest side state and greatest energy | unequal values in both orders in `tests/test_characterise.py` |
| max_capacitance and max_transition | the kit's written figures, from its own transition tables, in `tests/test_liberty.py`, and the kit's cells in `tests/test_built.py` |
| disable threshold | a driver whose enable reaches no predriver never meets it (`tests/test_disable.py`) |

## Results

The committed `lib/mv272/tt_027C_1v80.lib` at commit 9690fe3 holds these
figures, unchanged from commit bb7e42a. Delays are at the specify point, an
input slew of 40 ps and a load of 2 fF at drive 1.

| cell | area (um²) | arc | rise (ps) | fall (ps) | input capacitance (fF) | mean leakage, default gmin (pW) |
| --- | --- | --- | --- | --- | --- | --- |
| INV_1 | 3.75 | A to Y | 49.0 | 29.3 | A 2.38 | 4.7 |
| AND2_MT | 6.26 | A to X | 101.1 | 127.6 | A 1.16, B 1.40 | 12.7 |
| MUX2_TG | 12.51 | A0 to X | 132.6 | 222.0 | A0 1.56, A1 1.79, S 2.96 | 37.7 |
| EBUFN_2 | 15.01 | A to Z | 104.6 | 115.2 | A 4.09, TE_B 3.97 | 25.7 |

### Disable delays against the kit

EBUFN_2's disable delays from TE_B at commit 9690fe3 are flat in load within
0.2 ps, so we give the first load column. The kit's ebufn_2 figures are the
first load column of its `sky130_fd_sc_hd__tt_025C_1v80.lib`, at the kit's own
slews. Output high to Z is `cell_fall` and output low to Z is `cell_rise`.

| input slew (ns) | EBUFN_2 high to Z, tt (ps) | EBUFN_2 low to Z, tt (ps) | EBUFN_2 high to Z, ss (ps) | EBUFN_2 low to Z, ss (ps) |
| --- | --- | --- | --- | --- |
| 0.01 | 117.8 | 36.5 | 193.4 | 59.4 |
| 0.04 | 128.5 | 47.4 | 205.8 | 71.5 |
| 0.15 | 156.5 | 81.7 | 249.3 | 118.0 |
| 0.5 | 189.6 | 128.0 | 333.6 | 216.6 |
| 1.5 | 198.1 | 157.3 | 451.5 | 363.5 |

| input slew (ns) | ebufn_2 high to Z, tt (ps) | ebufn_2 low to Z, tt (ps) |
| --- | --- | --- |
| 0.01 | 37.4 | 46.7 |
| 0.023 | 35.8 | 52.0 |
| 0.053 | 35.3 | 63.4 |
| 0.122 | 27.9 | 83.5 |
| 0.282 | 11.9 | 108.4 |
| 0.651 | -23.2 | 137.1 |
| 1.5 | -103.7 | 157.1 |

The kit's table is its own Liberty's, which times a disable by another
definition, so the two tables compare characterisations. EBUFN_2 lets go of a
high output more slowly than the kit's cell. The output pfets turn off when
`up` rises, and `up` is pulled up by one 0.42 um hvt pfet of the NAND2, where
the kit's enable pfet sits in the output stack itself. The ss delays are now
slower than the tt ones at every slew.

The second deck of `tests/test_built.py` gives 128.3 ps and 47.2 ps at the 40 ps
slew, against 128.5 ps and 47.4 ps in the table.

### Time

`taskset -c 0,1 make update-views LIB=mv272` at commit 9690fe3 spent 328 s on
characterisation, on two cores for the twelve sessions. EBUFN_2 took 168 s at tt
and 177 s at ss for 87 runs a corner, and MUX2_TG 96 s and 92 s for 176. The
loads that end at 200 fF, 400 fF for EBUFN_2, give the top load column a settle
time of 13 ns and 25 ns, which is most of the rise from the 96 s of commit
bb7e42a. That is past the 4 minutes that issue 3 set for this stage, and
`signoff/pending` holds it as plan:budget:mv272_characterisation.
