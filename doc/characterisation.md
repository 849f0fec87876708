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
grid, the maximum time step and the table point of the Verilog delays are in the
`[characterise]` section of the library's template.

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
| three-state disable | a 10 kohm pull to the other rail switches on as the enable pin crosses 50 %, and the delay runs to the output moving 10 % of the supply |
| input capacitance | charge from the input source over one rise or fall, with the other inputs at their spacer levels, over the supply |
| three-state output capacitance | the output disabled and driven through 1 kohm over one rise and fall, charge over the supply |
| leakage | supply power from VPWR and VPB at the operating point of every input vector |
| energy of an output edge | supply energy in the edge's window, less the leakage of the new state over the window, less C V² of the load where the output rises |
| energy of an input pin | the same, with the other inputs where the pin moves no output |

The Liberty takes the greatest energy over the side states of an arc. A disable
edge is timed under the pull, so its energy comes from the disable at the start
of the enable run, where no pull is on. The energy of an enable pin is written
by output level: for level 1, rise_power is the enable to 1 and fall_power the
disable from 1, under the data state that drives the output to 1.

A disabled output has no transition of its own. The disable arcs carry a scalar
transition of 0, as OpenSTA wants one. signoff does not simulate disable arcs,
so `tests/test_built.py` compares one delay of each edge of EBUFN_2 with a
second deck that closes a switch into the same pull.

## Log reading

Every transient prints the temperature that ngspice itself sees (a behavioural
source of `temper`) and the VPWR supply, and every operating point prints both
too. The log reader fails the session, and the build stops, on any of these.

- a log that is empty
- a line with the word error, which ngspice prints for a failed measurement
- an expected figure that is missing, printed twice or not a number
- a temperature more than 0.01 C from the corner's
- a supply more than 1 mV from the corner's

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

The figures below come from `taskset -c 6,7 make liberty LIB=mv272` with the
loads of the settings table, whose characterisation took 319 s on two cores.
The loads that ended at 60 fF took 213 s on the same cores and netlists, and the
writer now refuses them, because INV_1 reaches only 0.762 ns there.

| cell | max_capacitance tt (fF) | max_capacitance ss (fF) | max_transition tt and ss (ns) | kit cell | kit max_capacitance (fF) | kit max_transition (ns) |
| --- | --- | --- | --- | --- | --- | --- |
| INV_1 | 135.9 | 102.8 | 1.500 | inv_1 | 181.3 | 1.498 |
| AND2_MT | 141.6 | 107.0 | 1.500 | and2_1 | 158.4 | 1.510 |
| MUX2_TG | 141.6 | 106.9 | 1.500 | mux2_1 | 173.0 | 1.504 |
| EBUFN_2 | 280.3 | 210.9 | 1.500 | ebufn_2 | 125.4 | 1.515 |

The kit's figures are at tt_025C_1v80. INV_1, AND2_MT and MUX2_TG fall short of
the kit because their output stages rise slower. At the fastest slew INV_1 rises
at about 10.5 ns/pF against 8.1 ns/pF for inv_1.

## Checks of the figures

| figure | compared with |
| --- | --- |
| delays, transitions, capacitances, leakage and energy | signoff's arcs check, which simulates them again |
| delay of INV_1 at one grid point, both edges | a second deck with a pulse source and ngspice's own step control, within 3 % (`tests/test_built.py`) |
| disable delay of EBUFN_2, both edges | a second deck with a switch and resistor, within 5 % or 2 ps |
| specify delays of INV_1 | the Liberty entries at the specify point, read with regular expressions |
| energy, capacitance and leakage arithmetic | hand values in `tests/test_characterise.py` |
| slowest side state and greatest energy | unequal values in both orders in `tests/test_characterise.py` |

## Results

These figures are the committed `lib/mv272/tt_027C_1v80.lib` at commit bb7e42a,
made by `make update-views LIB=mv272` on the cells that issue 9 redrew. Delays
are at the specify point, an input slew of 40 ps and a load of 2 fF at drive 1.

| cell | area (um²) | arc | rise (ps) | fall (ps) | input capacitance (fF) | mean leakage (pW) |
| --- | --- | --- | --- | --- | --- | --- |
| INV_1 | 3.75 | A to Y | 49.0 | 29.3 | A 2.38 | 4.7 |
| AND2_MT | 6.26 | A to X | 101.1 | 127.6 | A 1.16, B 1.40 | 12.7 |
| MUX2_TG | 12.51 | A0 to X | 132.6 | 222.0 | A0 1.56, A1 1.79, S 2.96 | 37.7 |
| EBUFN_2 | 15.01 | A to Z | 104.6 | 115.2 | A 4.09, TE_B 3.97 | 25.7 |

`taskset -c 0,1 .venv/bin/python -m mixvth.cli characterise --lib mv272` at
commit bb7e42a took 96 s on two cores for the twelve sessions, against a budget
of 4 minutes. EBUFN_2 (87 runs a corner, 37 s a session) and MUX2_TG (176 runs,
38 s) take most of it. That run wrote Liberty byte for byte equal to the
committed files.
