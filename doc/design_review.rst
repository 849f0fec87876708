Design review findings
======================

Findings R1 to R10
------------------

These are the findings of the design review of the architecture. Each row gives the fix now in the plan and the test or run that judges it, or names the part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 14 22 6 28 26

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run
   * - R1
     - Leakage and drift limits fail at the ff corners.
     - At ff 1.95 V and 125 C an off 1.0 um hvt pfet leaks 1.16 nA. AND2_MT, OR2_MT, MUX2_TG, BUF_2 and EBUFN_2 then exceed the spacer limit, and a disabled EBUFN_2 drifts past the drift limit within 1 us. ``make ff`` would fail on every run.
     - high
     - The CI limits hold at the tt and ss corners only. The ff configuration ``signoff/mv12t_ff.toml`` has its own locked limits file with all nine corners and separate ff rows, spacer_leak_ff at 5.0 nA and hiz_drift_ff at 180 mV. The tt and ss spacer limit is now 0.3 nA, about three times the kit's worst comparable cell at tt 125 C.
     - ``signoff run signoff/mv12t.toml`` includes the locked ``signoff/mv12t.limits.toml`` and passes its lock check at commit 92cbde1. Not built yet: the spacer and drift testbenches behind spacer_leak and hiz_drift, which stand in ``signoff/pending``, and ``make ff`` with ``signoff/mv12t_ff.toml``, its rows spacer_leak_ff and hiz_drift_ff, and the ff record in ``doc/results.md``.
   * - R2
     - Mixed-threshold cells do not fit back into 2.72 um rows.
     - The BUF_2 output column has an hvt pfet over an lvt nfet on one poly. Once lvtn.9 holds the two gates apart, a 2.72 um row leaves less width between the end-caps than the two devices need. AND2_MT, OR2_MT, MUX2_TG and AND4_MT fail the same way. The compactor cannot split a poly and finds a positive cycle.
     - high
     - The reverse direction restores the source threshold plan, as the kit does, and mv272b is LVS-checked against ``cells/src``. Each MT cell is still tried with its own types in the 2.72 um template as a study, and the compactor reports its infeasible cycle with the rule names.
     - Not built yet: the mv272b library with ``signoff run signoff/mv272b.toml``, and the feasibility table in ``doc/results.md``, which needs the layout compactor of the retargeter.
   * - R3
     - Inset hvtp islands clash with kit cells in 2.72 um rows.
     - Kit cells draw hvtp from the cell edge. An island of ours kept 0.19 um inside the edge lands that close to the kit's band, below hvtp.2. The abutment check and kit fillers in the routed block both hit it.
     - high
     - The island margin holds for mv12t only. mv272 and mv272b draw the kit's hvtp band across the full cell width, set by ``hvtp_full_width = true`` in ``templates/row272.toml``.
     - ``signoff run signoff/mv272.toml``, check abutment, item rows_2.72um (see below). Not built yet: the abutment check of ``signoff/mv272b.toml`` and the routed bus4 block with kit fillers.
   * - R4
     - Planted layout faults stop the build, which counts as no catch.
     - With the build chained through ``signoff extract`` and characterisation, each layout fault fails before the check meant to catch it. Recovery refuses the EBUFN_2 cut, the remap fault stops ``signoff extract`` on AND4_MT, the swapped MUX2_TG leaves an arc that never switches, and a dropped poly.4 can let field poly form a device that the retargeter refuses.
     - high
     - Layout faults build with ``make gds LIB=...`` only and leave the committed Liberty alone. The EBUFN_2 cut is planted in the mv272 generator, and the retargeter's refusal of the same cut is a second fault with ``command`` and ``says``. The compactor fault drops the poly.8 end-cap rule, which leaves every device in place.
     - ``make gds LIB=mv272`` stops at the layouts, and the generator writes a layout that differs from its schematic rather than refusing it. The EBUFN_2 cut is ``tests/faults/ebufn2_enable_cut.patch`` with its ``[[fault]]`` entry in ``signoff/mv272.toml``, caught by lvs on mv272__EBUFN_2 in the faults check of ``signoff run signoff/mv272.toml``. The same cut in ``tests/faults/ebufn2_refused.patch`` is caught by the retargeter's refusal of the source EBUFN_2 (``command`` ``make gds LIB=mv12t``, ``says`` the pairing's message) in the faults check of ``signoff run signoff/mv12t.toml``. Not built yet: the faults poly8_endcap, remap_near_output and mux2_swapped, and the two specification faults.
   * - R5
     - ORFS rejects the structural bus netlist or reshapes it.
     - Yosys ``check -assert`` stops on the multiply-driven bus nets. Past that, repair_timing, remove_buffers and buffer_ports can remove BUF_2 or resize INV_1, and the routed check then finds a row cell unused.
     - medium
     - ``SYNTH_NETLIST_FILES`` names ``block/bus4.v``, so Yosys does not run. ``DONT_BUFFER_PORTS = 1`` and ``GPL_TIMING_DRIVEN = 0`` are set, every instance and bus net is dont_touch, and the cell usage of the final database is compared with the netlist before signoff run.
     - Not built yet: the bus4 block, the routed check of signoff run, and the block test that counts cells in the final database.
   * - R6
     - A FILL with rails only breaks the n-well.
     - INV_1, FILL and INV_1 in one row leave their wells far closer than nwell.2a allows. The drc check of signoff builds exactly that row.
     - medium
     - FILL carries the n-well across its width at the template height with the usual overhang. In mv272 it also carries the hvtp band.
     - ``signoff run signoff/mv272.toml``, check drc, item mv272__FILL, and check abutment, item rows_2.72um (see below). ``signoff run signoff/mv12t.toml``, check drc, item mv12t__FILL, and check abutment, whose rows join the retargeted FILL to every other cell.
   * - R7
     - The delay-ratio row repeats one figure at three corners, and its old limit of 1.35 is too tight.
     - The ratio is taken at a corner's process and supply, so the three tt corners print one figure and no fault can fail one corner alone. An extracted stack like that of EINVP_1, remapped, reaches 1.342 at ss and 1.408 with 0.42 um devices in the stack.
     - high
     - One row per process, judged at tt_027C_1v80 and ss_027C_1v60 with the reason stated. The testbench simulates -40 C and 125 C itself, and the limit is 1.45.
     - Not built yet: the spec row delay_ratio of ``signoff/mv12t.toml``, its testbench, and its planted fault that moves one process's supply so that this process fails alone. The row, its corners and its reason stand in the locked limits file.
   * - R8
     - The Figure 4 hold case does not fail in a 10 us transient.
     - A six-stage chain with a footer on every stage moves only 21 mV to 53 mV in 10 us at tt 125 C. It settles after about 1 ms, and a 4 um footer holds even then.
     - medium
     - The hold test judges the DC operating point at 125 C with the switches off, at switch widths stated in the cell table. A switch-level check confirms that every stage output keeps a path of on devices to a rail. The Figure 4 case must fail the switch-level check at every corner and the operating point at tt or ff.
     - Not built yet: the hold testbench, the switch-level unit test in ``mixvth.remap``, the Figure 4 case in ``tests/cases/``, and the cells AND2_PS and INVCHAIN6_PS.
   * - R9
     - The CI budget leaves out mv272b and undercounts characterisation.
     - mv272b adds Liberty at two corners, a third block and a third signoff run, about 17 min more. Loading the models costs 5.6 s to 7.1 s per ngspice session, and 13 cells need about 1,600 transients per corner on a 7 by 7 grid.
     - medium
     - One ngspice session per cell and process loops over the temperatures inside, with a fixed maximum time step. The grid is 7 by 7 for mv12t and 5 by 5 for mv272 and mv272b. The budget table counts all three libraries, and CI prints the measured stage times.
     - ``mixvth.characterise`` runs one session per cell and process with a 2 ps maximum step, and ``make check`` prints each session's time and the stage times. Not built yet: the mv272b library and the stage-time table that CI prints as one table.
   * - R10
     - A uic precharge misreads the drift.
     - A 20 fF load precharged with ``.ic`` and ``uic`` reads 44.7 mV where a start from the operating point reads 3.1 mV at tt 125 C.
     - low
     - Testbenches start from an operating point, and a source that opens at t = 0 holds the precharge.
     - Not built yet: the hiz_drift testbench and its hand check of the drift against leakage times time over capacitance.

Figure 4 is that of "Leakage Power Reduction Method for Dual-Rail Four-Phase Asynchronous Circuits Using Multi-Vth Transistors", section 3.2, with a power switch on every ground line of an inverter chain.

Findings S1 to S5
-----------------

These are the findings of the review of the built source library, with one reader each for layout, characterisation and bad input. Issue 16 repairs S1 to S3. Each row gives the fix now in the build and the test or run that judges it, or names the part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 14 22 6 28 26

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Disable delays time the pull, not the driver.
     - A 10 kohm pull switched on at the enable edge moves a held-on EBUFN_2 output to 1.418 V by itself. A deck whose driver is never released reads 24.9 ps where the Liberty had 24.86 ps (tt, 0.15 ns, 13 fF), the ss disable reads faster than the tt one, and the second deck used the same pull.
     - high
     - A stiff source holds the enabled output 10 % of the supply off its rail from one period before the edge, and the delay runs to the channel current of the output devices falling to 10 % of its held value (``doc/characterisation.md``, Disable delays). The plan's wording of a pull and a voltage move stays open in ``signoff/pending`` as plan:text:disable_definition.
     - ``tests/test_disable.py``: a buffer whose enable reaches no predriver never meets the target on either edge, and the buffer of ``cells/src/EBUFN_2.cdl`` meets it. ``tests/test_built.py``, test_disable_delay_against_a_second_simulation: a DC sweep of copies of the output devices and the cell's own gate node give each edge within 5 % or 2 ps. ``signoff run signoff/mv272.toml`` at commit 9690fe3 passes liberty and arcs on the rebuilt Liberty. Its arcs check does not simulate disable arcs.
   * - S2
     - The characteriser wires the cell by the cell table's port order.
     - With A and B swapped in the ``.subckt`` line of the extracted AND2_MT, characterisation exits 0 and each pin carries the other's capacitance.
     - high
     - The deck reads the ports from the netlist's ``.subckt`` line and wires them by name. A netlist that lacks a port, has another or names one twice stops the cell with the ports named. ``mixvth kit-compare`` takes the same deck.
     - ``tests/test_characterise.py``, test_cell_is_wired_by_the_names_of_its_netlist_ports and test_netlist_with_other_ports_stops_the_cell, on the netlists ``tests/cases/characterise/and2_*.spice``. ``tests/test_kit_compare.py``, test_delays_of_a_netlist_with_other_ports_fail.
   * - S3
     - Impossible corners and figures pass.
     - A corner name given twice writes the ss figures into ``tt_027C_1v80.lib``. A delay of -50 ps from a stand-in simulator is written into the Liberty, the kit comparison passes a ratio of -3.38, and ngspice's "Timestep too small" is read as ``out of interval``.
     - medium
     - ``load_corners`` refuses a name given twice, a vdd at or below 0 and a temperature that is not finite. A transition at or below 0, a figure that is not finite, a delay earlier than the input starts to move and a held disable current of the wrong sense stop the session. The kit comparison takes ratios only of positive delays. A run stopped by "Timestep too small" is named and run again at half the step, at most twice.
     - ``tests/test_characterise.py``: test_corner_that_cannot_be_is_refused on ``tests/cases/characterise/corner_*.toml``, test_figure_that_cannot_be_stops_the_session with a stand-in simulator on ``figures.toml``, test_delay_before_the_input_moves_is_refused, test_transition_at_or_below_zero_is_refused, test_figure_beyond_a_float_fails, test_held_current_of_the_wrong_sense_is_refused, test_timestep_too_small_is_named_with_its_run on ``log_timestep.out``, and the two retry tests with a stand-in simulator. ``tests/test_kit_compare.py``: test_delay_pair_without_a_ratio_fails_its_row on ``tests/cases/kit_compare/spread.toml``, and test_spread_of_delays_not_both_positive_is_refused with the tests after it.
   * - S4
     - The retargeter cannot start from the generator's compactor.
     - Untagged rectangles from a GDS give ``poly.4: diff of Y at e0 and poly of A at e1 overlap in both axes`` in ``build_constraints``, which solves x only. ``recover.compare`` returns no device pairing, and extracted inner nets are unnamed.
     - high
     - The plan's retargeter compactor works on recovered rectangles in both axes and shares the graph and the solver, and recovery returns the device cross-reference.
     - ``recover.pair`` returns the drawn device of every schematic device (``doc/retarget.md``, Recovery), and ``tests/test_recover.py`` holds it to the MUX2_TG table ``tests/cases/recover/MUX2_TG_pairing.csv``. The retargeter of issue 18 stretches without the compactor. Not built yet: the compactor in both axes of issue 19.
   * - S5
     - Characterisation cannot fit the plan's corners in CI.
     - At a 2 ps maximum step MUX2_TG takes 65 s a corner. mv12t's 15 cells at six corners on 7 by 7, with mv272 and mv272b, extrapolate to about 107 core-minutes.
     - medium
     - A time step fine at the edges and coarse in the settle tails, held to the 2 ps reference on one cell at every table point.
     - Not built yet: the time step and the budget table of issue 17. The loads of issue 16 reach 200 fF at drive 1 and made the mv272 characterisation slower to 328 s on two cores at commit 9690fe3, which stands in ``signoff/pending`` as plan:budget:mv272_characterisation.

What the mv272 items judge for R3 and R6
----------------------------------------

The abutment check of ``signoff run signoff/mv272.toml`` has the item rows_2.72um. It places every pair of our row cells in every flip together with three kit cells in 2.72 um rows, and runs the kit's KLayout deck and Magic's full rules on the array. Our mv272 cells draw the hvtp band from x = 0 to the cell width over y 1.25 um to 2.72 um, as the kit does. The item therefore judges our band wherever it meets the kit's hvtp, which is the failing case of R3.

The drc check places each row cell between taps. Its item mv272__FILL judges a row of TAP, INV_1, FILL, INV_1 and TAP, which is the failing case of R6. A run writes this array to ``build/signoff/<name>/drc/placed.gds``. The abutment item rows_2.72um also joins FILL to INV_1 on both sides in every flip.

Cases of issue 6
----------------

Issue 6 was filed from reading the plan, and nothing in it was simulated. We resolve each case as fixed, already handled, not built yet, still open or wrong.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 10 28 20

   * - Case
     - Finding
     - Failing case
     - Resolution
     - What we did
     - Test or run
   * - 1
     - One switch level cannot open both the footer and the header of a power-switch cell.
     - A footer is off at 0 and a header at 1. AND2_PS and INVCHAIN6_PS have both, so no single level declared for their switch gate puts either cell in its off state for spacer_leak.
     - not built yet
     - We took the rule into the cell description. Each power-switch cell gets one active-high enable port EN (see the port table below), so all inputs at 0 open every switch.
     - Not built yet: AND2_PS and INVCHAIN6_PS, their spacer_leak rows and the hold testbench. Both cells stay in ``signoff/pending`` with this as their reason.
   * - 2
     - Abutted cells can short, because only implants and gates keep away from the side edge.
     - The edge policy gives diffusion, poly and li1 no margin. Two cells side by side can then break a spacing rule or join unlike nets across the boundary.
     - fixed for mv272 and mv12t
     - The mv272 generator keeps every shape that is not meant to join its neighbour at least half its layer's spacing rule from each side edge. Only the rails, the n-well, the nsdm, psdm, hvtp and mid npc bands and the marker run to the edge. The margins are constraints of the x solver (``RuleValues.edge_margin`` in ``mixvth/compact.py``), and ``check_edge_margins`` holds every solved cell to them before it is drawn. The mv12t compactor takes the same margins into its boundary constraints when it is built.
     - ``signoff run signoff/mv272.toml``, check abutment, which judges every pair and flip of our cells, and ``tests/test_generate.py``, which puts a shape 0.135 um from the edge and one 0.005 um nearer. The mv12t cells keep the x positions of their sources, and the abutment check of ``signoff run signoff/mv12t.toml`` passes at commit 92cbde1. Not built yet: the mv12t compactor, which will hold the same margins.
   * - 3
     - The LEF carries no antenna data.
     - Without ANTENNAGATEAREA and ANTENNADIFFAREA the router's antenna check sees no gate or diffusion area on our pins.
     - fixed for mv272 and mv12t
     - The LEF writer in ``mixvth/views.py`` writes both figures from the recovered devices (see the antenna table below). Every library's LEF comes from this one writer.
     - ``tests/test_views.py`` compares the gate area of INV_1 input A with a hand calculation (W 0.65 um and 1.0 um at L 0.15 um, so 0.2475 um²), and the diffusion area of output Y with a second computation from the layout. The mv12t LEF comes from the same writer. Not built yet: the LEF of mv272b.

Power-switch enable
~~~~~~~~~~~~~~~~~~~

AND2_PS and INVCHAIN6_PS follow the power-switch variant of "Leakage Power Reduction Method for Dual-Rail Four-Phase Asynchronous Circuits Using Multi-Vth Transistors", section 3.2. One port switches both kinds of switch.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Spacer level
     - Drives
   * - EN
     - input, active high
     - 0
     - the footers directly, and the headers through an internal inverter

Antenna figures in the LEF
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - LEF field
     - Figure
   * - each input
     - ANTENNAGATEAREA
     - sum of W times L over the gates on the pin's net
   * - each output
     - ANTENNADIFFAREA
     - source and drain diffusion area on the pin's net

State of the build
------------------

The first slice (issue 2), its repairs (issue 8), the characterisation of the source cells (issue 3), their redraw to the kit's density (issue 9) and the repairs of the second review (issue 16) built these parts, and nothing else.

- The rule table, ``mixvth.rules``.
- The templates ``templates/row272.toml`` and ``templates/track12.toml``.
- The library record ``mixvth.library``, the row frame in ``mixvth.template``, the constraint solver and rule values in ``mixvth.compact`` and the GDS writer in ``mixvth.layout``.
- The mv272 generator, ``mixvth.generate``, with sticks in ``cells/sticks/`` for INV_1, MUX2_TG, EBUFN_2, AND2_MT, TAP and FILL.
- The device and net recovery, ``mixvth.recover``, which the LEF writer and the unit tests use.
- The LEF views of these six cells.
- The characteriser ``mixvth.characterise``, the Liberty of mv272 at tt_027C_1v80 and ss_125C_1v60, and Verilog views with ``specify`` delays from the first (``doc/characterisation.md``).
- Testbenches of TAP and FILL in place of logic and arcs (``doc/benches.md``).
- The pin rule and the signal met1 rule of the generator, OpenROAD's pin access on a row of the cells (``block/pin_access/``), and the comparison with the kit's cells in drain area, wiring capacitance and EBUFN_2 delay (``mixvth.kit_compare``), with their figures in ``doc/generator.md``.
- ``signoff run signoff/mv272.toml`` in CI, with the checks drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, spec, rebuilt and faults on the six cells, and two planted faults, ebufn2_enable_cut and hot_run_at_27C.

The routed blocks, the mv12t and mv272b libraries, the retargeter steps remap, stretch, compact and implants, the spec rows of mv12t and their testbenches, the other planted faults, ``make ff``, the hold test and the power-switch cells are not built.
