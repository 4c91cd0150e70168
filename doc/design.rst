wisket design as built
======================

wisket characterises IHP SG13G2 sequential cells in ngspice and writes their Liberty, and it writes the coupled RC nets that the study times. It checks the five cells against the kit, simulates them in ngspice sessions of its own, characterises them at tt with their energy and leakage, and maps and links small designs onto the Liberty with Yosys. For the nets it takes the layer RC of the routing metals, draws 24 coupled net cases, reduces them to pi and Elmore models, checks every file it writes, and times whole paths through them in OpenSTA against transistor level. The 16 setup, hold, recovery and removal tables of sg13g2_sdfbbp_1 are still left out of the Liberty. The Thevenin drivers, crosstalk predictors and glitch tolerance of the architecture are not built yet, and signoff/pending holds each of them open. The figures on this page name the run that made them in wisket runs, which logs each run with its date, commit and workers.

Flow
----

``wisket kit`` checks the five cells against the kit's SPICE, Liberty and LEF. ``signoff extract signoff/wisket.toml`` then writes build/extracted/CELL.spice, the netlist with the capacitances that Magic extracts from the kit's layout. ``wisket characterize`` simulates exactly that netlist with the corner's models, keeps each cell's measurements in build/characterize/CORNER/CELL.json and writes the Liberty from them. ``wisket liberty --cells ...`` writes the Liberty again from the kept measurements of the cells it names, with no run. ``signoff run`` re-simulates that Liberty and runs our constraint bench, ``wisket bench constraints``, which holds the constraint tables of each cell to direct searches between their index points. ``wisket map`` maps small designs onto each Liberty we write with Yosys. ``wisket nets`` draws the coupled net cases of tests/cases/plan.toml and writes their files, and ``wisket check nets`` holds every written file to its case.toml and the layer RC.

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - wisket/kit.py
     - kit paths, cells, corners, the kit's index grids and thresholds, cell areas from the LEF, and the kit check
   * - wisket/spice/ngspice.py
     - libngspice through ctypes, one session per process
   * - wisket/spice/pool.py
     - worker processes, one run folder and one session each, no more than the cores, under a root of each flow's own
   * - wisket/spice/decks/cell.sp
     - the deck template of one cell, every input a PWL source and every output a load that each run sets in place
   * - wisket/spice/measure.py
     - crossings, delays, slews, integrals and peaks from waveforms in memory
   * - wisket/spice/decks.py
     - the deck of one cell at one corner, and one transient on it
   * - wisket/spice/steps.py
     - the windows in which a run takes its fine steps, and the check that its outputs switched inside them
   * - wisket/spice/stimulus.py
     - straight-ramp input waves
   * - wisket/cells/kinds.py
     - the cells by kind, with the pins that the benches drive
   * - wisket/cells/benches.py
     - delay, slew, energy and pin capacitance benches of a flip-flop, and the clear and preset asserted together
   * - wisket/cells/constraints.py
     - setup, hold, recovery, removal and pulse width benches of a flip-flop and their pass criterion
   * - wisket/cells/latch_benches.py
     - delay, slew, energy and pin capacitance benches of a latch
   * - wisket/cells/power.py
     - leakage states and their bench, and the energy of an event from the supply
   * - wisket/cells/latch_constraints.py
     - setup, hold, recovery, removal and pulse width benches of a latch, taken against its closing edge
   * - wisket/cells/search.py
     - bracketed searches for the edge between failing and passing trials
   * - wisket/cells/grid.py
     - delay grids, search grids and pulse width lines, their interpolation and refinement
   * - wisket/cells/characterize.py
     - the steps of one cell, from grids to Liberty-ready tables
   * - wisket/cells/constraint_bench.py
     - the constraint bench that signoff runs at each corner
   * - wisket/cells/definition.py
     - setup and hold under several pass criteria beside the kit's values
   * - wisket/cells/trials.py
     - the cost in CPU seconds and time points of a fixed list of search trials of two cells, under either step policy
   * - wisket/cells/references.py
     - reference runs over whole constraint tables, against the rule that shares one down a column
   * - wisket/cells/stability.py
     - fine steps against windows on fixed grid points and on the constraint benches
   * - wisket/cells/offgrid.py
     - a seeded draw of points between the index points of a cell's constraint and pulse width tables, each against a direct search, as a score
   * - wisket/cells/sample.py
     - the tables of the CI sample
   * - wisket/nets/layers.py
     - the layer RC of each routing metal at each corner, from the kit's Magic extraction rules and the tech LEF
   * - wisket/nets/magic.py
     - Magic's own extraction of parallel wire pairs, the second computation of the layer RC
   * - wisket/nets/sources.py
     - the kit's other RC sources for one layer, read for the record
   * - wisket/nets/plan.py
     - the case plan, the draw of each case and the length cap
   * - wisket/nets/case.py
     - case.toml, and the RC tree of the victim and aggressor lines built from it
   * - wisket/nets/spef.py
     - the detailed SPEF writer and a strict reader
   * - wisket/nets/writer.py
     - net.sp, the four SPEF files, top.v and top.sdc of a case
   * - wisket/nets/check.py
     - the net check, whose expectations come from case.toml and the layer RC
   * - wisket/sta.py, sta/net_load.tcl
     - OpenSTA runs that fail on any warning, and the load that each driver of a case sees
   * - wisket/liberty.py
     - the Liberty writer and a reader of its tables and pin capacitances
   * - wisket/pending.py
     - reads signoff/pending and refuses an accuracy row on it, for CI
   * - wisket/synthesis.py
     - maps or links the designs of synth/ onto a Liberty with Yosys and checks what stat counts and what each instance connects
   * - synth/map.tcl, synth/link.tcl, synth/\*.v
     - the Yosys scripts and the designs that they map or link
   * - wisket/cli.py
     - the ``wisket`` command
   * - sta/read_liberty.tcl
     - reads a Liberty in OpenSTA, for the writer's tests

ngspice sessions
----------------

A worker is one process with one ngspice instance, in a run folder of its own with the kit's .spiceinit, PDK=ihp-sg13g2, OMP_NUM_THREADS=1 and ngspice's own ``num_threads`` at 1. There is one worker per core that the process may run on, and a pool never starts more, whatever it is asked for or WISKET_WORKERS says. Each pool makes a folder of its own under the root that its flow names, such as build/run, holds its workers' run folders in it and removes it when it closes. Two flows on one machine therefore never share or wipe a run folder, where before each pool emptied its whole root as it started.

A session loads the deck of one cell and corner once. Each further point alters the corners of every PWL source and the value of every load capacitor in place with ``alter``, then runs its transient, with no reset. A reset re-parses the whole deck. It cost 0.046 s on the deck of sg13g2_dfrbp_1 and 0.066 s on that of sg13g2_sdfbbp_1, where an alter of the sources and loads cost 0.02 ms, and a search trial of sg13g2_sdfbbp_1 now costs 0.11 to 1.3 s (wisket runs, 21 December 2026, the cost of a reset). ``Session.alter`` checks every device that it is asked to change against the deck's own lines before it sends the first, so a change to a source that the deck lacks fails with its name and leaves the circuit as it was. A session holds one circuit and a new deck replaces it. The quiet Q runs keep alterparam and a reset, since they move a .nodeset operating point.

Results come from the vectors in memory. Any line that ngspice writes to stderr voids the run, except its two notes on a gmin stepping that succeeded. A warning counts too, since ngspice only warns about a PWL source whose corners run backwards. A transient that ends before its stop time, a vector that is missing and a crossing that a bench needs outside a search void the point as well. A voided point stops the step with a message that names the deck, bench, cell, corner, loads and every source and load that the run set. A search may see a trial that does not capture, which is a failed trial and not a void.

Each run has a fixed stop time and a fine step tied to its input ramp, an eighth of the full-swing ramp, floored at 2 ps and capped at 10 ps. Search trials and delay runs take it only inside the windows below. The cap is set by the outputs rather than the inputs. Q into 1 fF switches in about 20 ps however slow the clock is, and with the step capped at 10 ps and ``trtol=0.3`` the delays and slews of four test points (18.6 ps and 2.507 ns input slews, 1 fF to 300 fF) stayed within 0.5 ps of runs with a 0.5 ps step. Without the cap, steps of ramp/8 missed a 30 ps slew by 10 ps. Search trials step at most 5 ps whatever their ramps. With steps of an eighth of the ramp between 10 and 40 ps, as we had first, a setup edge moved by up to 1 ps from one grid point to the next against runs at 2 ps, half the 2 ps floor of the bound. At 5 ps the edges of six test points lay within 0.5 ps of the 2 ps runs. Steps of 1 and 2 ps are not used, because ngspice stopped some of those runs with a time step too small at a PWL corner or at the stop time. Options are ``reltol=1e-4 method=gear trtol=0.3``.

ngspice cannot converge on a step shorter than about 4e-19 s, and it takes one where its march lands that close short of a PWL corner or of the stop. In a quiet stretch it steps at the cap from the corner before it, and our input times and the caps were round numbers, so a whole number of steps could lie between two corners and the march would land within its own rounding of the second. That is the void of sg13g2_sdfbbp_1 in wisket runs (20 December 2026, the characterisation that added energy, leakage and sg13g2_dfrbp_2) and design review P6. We sent the stop rounded to 9 digits and the PWL corners to 12, and on that trial the last point landed 1.6e-19 s short of the rounded stop. A probe on that very trial moved the stop past the landing point by a set gap. The 5 gaps up to 2e-22 s ended cleanly, within ngspice's own equality of 100 units in the last place, 10 of the 12 gaps from 5e-22 s to 3e-19 s voided, and the 14 gaps from 4e-19 s to 1e-15 s converged (wisket runs, 20 December 2026, the probe of the last step).

So ngspice steps at most ``decks.step_cap`` of a run's nominal step, the step times one plus a golden thousandth, 1.000382. Between round times that puts no whole or simple fraction of steps, and the golden section stays further from every simple fraction than any other number does. The caps grow by 0.04%. A march whose steps the truncation error sets can still land anywhere, so by the ratio of 4e-19 s to a step we expect a sliver before about one corner in ten million, and the history test and kept tables bound what such a void costs. Every number goes to ngspice with 17 significant digits, so that it reads the very doubles that we computed.

We tried two fixes before this one, and CI on a fresh clone voided on both. Sending every number in full voided all four constraint benches at their slowest points. On sg13g2_dfrbp_1 that was the short end of the setup search, whose march landed 1.4e-20 s short of the stop, the rounding of its own sum of steps. A PWL corner of no change 1 ps before the stop then moved the same landing onto that corner. A corner a golden fraction of a step off the last input corner kept the stop safe, but the march still landed a sliver short of an input's own corner, where CLK rises again after waiting 2 ns low in a pulse width trial of sg13g2_dfrbp_1. The fixed code runs all five trials and searches that had voided. Against the code before the fix, it moves the delays and slews of three CLK to Q points of sg13g2_dfrbp_1 (18.6 ps into 1 fF, 329 ps into 64.8 fF, 2.507 ns into 300 fF) by at most 0.037 ps and their energies by at most 0.02%, and a setup edge not at all.

A run's outcome must not depend on what its session ran before. tests/test_history.py runs a fixed list of trials of every bench and cell in one session and each in a fresh one, and every delay and slew must agree within 0.1 ps and every outcome be the same. It holds with runs altered in place and no reset, and both voids of design review P6 come back on the copies that put the old rounding back. The list holds the trials of the search that voided, in the order that its worker made them: the RESET_B low pulse width of sg13g2_sdfbbp_1 with CLK high at 18.6 ps, 516 ps and 1.263 ns, each search starting from the edge of the one before. On a copy of the code before the fix the voided trial voids alone in a fresh session and at the end of that replay in one session, and the 28 trials before it give the same delays to the last bit either way. On the fixed code it is a failed trial, Q not cleared, in both. On a copy with full digits and a round cap, the short end of the slowest setup search of the constraint bench of sg13g2_dfrbp_1 voids, and on the fixed code it is a failed trial.

Step windows
~~~~~~~~~~~~

Search trials and delay runs spend their fine steps only where the cell switches. Each edge of an input opens a window that starts 20 ps before the input passes 20% of VDD and ends a reach after it passes 80%. A pulse too narrow to reach that band opens its window over its whole ramp. For a delay run the reach is the settle time of the load, 0.4 ns and 10 ps per fF, which also spaces the events of the delay benches.

A search takes the reach of its trials from its own reference run. The reference steps finely to 0.5 ns after the 50% crossing of each input edge, and at least 50 ps past its 80% point. ``steps.answers`` then reads from the reference's outputs which input edges they answered and how long after each edge's 50% crossing they stayed away from their rails. In the other trials of the search an edge that an output answered steps finely to 1.3 times as long after its 50% crossing, since a passing trial may answer up to the pushout later than its reference and with a slower edge. An edge that no output answered, such as the release of the clear or a falling clock, steps finely only 50 ps past its band, for the cell's inner nodes. Of the three flip-flops at the seven slews of the index, Q of sg13g2_sdfbbp_1 answers latest where the 80% point does not already hold it, 0.465 ns after the clock's 50% crossing at a 0.6408 ns slew, and at 2.507 ns it answers 0.644 ns after it, 0.6 ns before the 80% point (wisket runs, 21 December 2026, the answers of the reference runs). Q of sg13g2_sdfbbp_1 reaches 90% about 0.29 ns past the clock's 80% point at 18.6 ps, so with a fixed reach of 0.25 ns for every edge about 60% of that cell's trials ran twice (design review C8). A trial run on its own, outside a search, keeps 0.25 ns past every edge's 80% point, which held Q of sg13g2_dfrbp_1 into 1 fF, at most 0.194 ns after the clock's 50% crossing in a probe of 66 setup trials at 18.6 ps. An edge keeps its name, its pin and its count on that pin, from the reference to the trials, since every trial of a search drives the same edges in the same order and moves only their times, or at a pulse width of zero leaves the pulse out.

Inside a window ngspice steps at most the run's fine step, and outside at most 100 ps, both times the golden factor of ``decks.step_cap``. A step outside a window may reach at most one fine step into the next window. The truncation controls stay as they were. The pin capacitance, leakage and clear and preset runs keep the fine step throughout.

libngspice calls back before and after each time step once a caller registers ``ngSpice_Init_Sync``, and the callback may shorten the next step. That is how ``Session.transient`` caps the steps window by window. With any such callback ngspice cuts a step proposed past the final time to 1.1 delmin short of it, and then cannot converge on that sliver, so in our first probe every run voided at its stop. Our callback ends such a step 50 units in the last place short of the stop instead, which ngspice counts as the end of the run. The callback needs the stop, so a ``tran`` command that does not go through ``Session.transient`` is refused.

After a windowed run every output must stay within 10% of VDD of a rail outside the windows, and this is read from its wave, never assumed. Each stretch away from both rails runs from where the output leaves 10% or 90% of VDD to where it reaches one again, interpolated between samples, and must lie inside one window. A run with a stretch outside is void, and ``decks.simulate`` runs that point again at the fine step throughout, so a late output is never measured on coarse steps. Each table's progress line and its entry in the run log count the runs that ran again. Some still do, such as a failing removal trial near its edge whose Q resolves late, one trial in the 48 of the fixed list of sg13g2_sdfbbp_1 (wisket runs, 21 December 2026, the trials of both cells against 5ac7e89). The test suite met one at once, with the reach of 0.41 ns that we tried first. In the removal trial of SET_B on sg13g2_sdfbbp_1 30% short of its value, Q switched from 1.302 to 1.327 ns and its window closed at 1.306 ns. We chose the second run over voiding the point because a search would lose its whole table to one slow trial near its edge.

We looked at three policies before this one, over the trials of ``wisket study trials`` with fine steps as the reference (wisket runs, 20 December 2026, the probes of three step policies). Lifting the cap to 50 or 100 ps everywhere moved edges by up to 1 ps at the 2.507 ns slew. Windows with a reach of 0.2 to 0.4 ns for every run kept the search trials within 0.12 ps, but moved CLK to Q into 300 fF by 0.9 to 1.9 ps, because that output edge outlasts the reach. A band of 30% to 70% moved a failing CLK high pulse by 0.64 ps. Placing a trial's events from the start of its run, the first of the ways that we looked at, would save little once the quiet stretch before the edges steps at 100 ps. The stretch from the stored bit to the band of the edges under test takes 62 of the 985 time points of a setup trial at 2.507 ns, with the slow ramps' first fifth, and 9 of the 396 at 18.6 ps, so we left the events where they were.

Kept tables
~~~~~~~~~~~

Each finished table is kept in build/characterize/CORNER/CELL/, one JSON file per table, with the runs and seconds that it took. Its key holds the digest of the netlist, the corner, the index points that the table started from, whether it was refined, and a digest of every source file and deck template of the package. ``wisket characterize`` run again reads back a table kept under the same key and runs every other one. A file that is missing, does not parse, or lacks a point of its own index runs again, and a garbled one says so. A file is written beside its final name and renamed, so a run stopped while writing leaves no half table.

A table that is refined is also kept after each round, in a round file such as setup_rise_of_D.round.json beside the finished one and under the same key. A round ends after the first fill and after each refill. The finished file replaces it, and the round file is removed. The 16 two-dimensional constraint tables of sg13g2_sdfbbp_1 run side by side for more than three hours (wisket runs, 21 December 2026, the refinement by count of sg13g2_sdfbbp_1), so a run that ends part way now loses at most one round of each table. A run started again takes a finished table first, and failing that goes on from the last round kept under the same key. A round file that is garbled, or kept under another key, is passed over with a printed line and the table starts afresh.

A round holds everything that refinement goes on from, so that a resumed table makes exactly the same points, values and misses as one run straight through, and makes only the runs of the rounds after it. That is the grid's index, values and runs, and for a search grid the index its guesses interpolate, its widest final interval, its cache of checks that held, which lets a check asked again cost no runs, and the references that its columns share. It also holds the cells still failing, in the order that refinement met them, since that order sets the order of the misses. A pulse width line keeps the intervals that it checks next and those still failing instead. The runs that a table's finished file gives count each run once, and the step's count holds only the runs made now.

A void stops its own table at once and prints its message. The cell's other tables go on, because none of them needs another's result, and the cell then stops with every void that it met, writes no result and keeps every table that finished. ``--cells`` runs some cells alone and keeps their results for ``wisket liberty``, and ``--kept`` moves the folder, which ``make test`` uses to characterise the CI sample afresh in build/sample.

Characterisation
----------------

Inputs are straight ramps, and the slew of a ramp is its 20 to 80% time, so the full ramp is the slew over 0.6. Delays run between 50% points. Slews are taken between 20% and 80% of VDD. The slew index is the kit's, seven points from 18.6 ps to 2.507 ns, and the load index starts as the kit's, seven points from 1 fF to 300 fF, or to 600 fF on sg13g2_dfrbp_2 at the same ratios, its max_capacitance in the kit. Both outputs carry the load of the point, so each output's table holds the other output at the same load. A pin that is not under test switches with an 18.6 ps slew. On sg13g2_sdfbbp_1 every pin that a bench leaves alone sits at its idle level, SET_B high, SCE low and SCD low.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus and outcome
   * - CLK to Q and Q_N
     - One run captures 1 and then 0, giving both edges of both outputs. On sg13g2_sdfbbp_1 the bit comes through D with SCE low or through SCD with SCE high, with the other data pin low or high, and each table entry takes the worst of the four.
   * - RESET_B to Q and Q_N (clear, preset)
     - From a stored 1, RESET_B falls in each side state of CLK and D. Each entry of each output's tables is the worst over the states on its own, the longest delay, the slowest slew and the largest energy.
   * - SET_B to Q and Q_N (preset, clear)
     - The same from a stored 0, with SET_B falling, on sg13g2_sdfbbp_1.
   * - clear and preset together
     - RESET_B and SET_B fall together on sg13g2_sdfbbp_1 and each output's level 2 ns later gives clear_preset_var1 (Q) and clear_preset_var2 (Q_N) as L or H. The netlist holds Q high and Q_N low, so both are written from that run. A level away from both rails voids the run.
   * - setup and hold of D, SCD and SCE
     - A first clock edge stores the opposite of the bit under test, then the pin moves against the next rising edge. D is searched with SCE low and SCD with SCE high and D low. SCE moves the bit only while D and SCD differ, so it is searched with D low and SCD high and the other way round, and the table takes the greater value. The bit that each trial must capture comes from the next state function. The delay from CLK to Q with D at the long end of the whole bracket is the reference, and a trial passes when Q reaches the captured bit, stays there and is at most 10% later. The delay runs from the 50% point of the capturing edge, which is looked for from the start of that edge's ramp. Both outputs carry 1 fF.
   * - recovery and removal of RESET_B and SET_B
     - D stands against the bit that the pin forces and the pin is released around the rising edge. Recovery passes as setup does. Removal passes when Q never leaves the forced rail by more than 10% of VDD.
   * - pulse width of CLK high, CLK low, RESET_B low, SET_B low
     - A pulse of the given width between 50% points, which stops short of the rail when it is narrower than its ramp. CLK pulses must capture with at most 10% more delay than a long pulse. RESET_B and SET_B pulses must force Q with at most 10% more delay than a long pulse and keep it there, with CLK low and with CLK high, and the wider width of the two is written.
   * - pin capacitance and input energy
     - Charge from the pin's source over a 96.6 ps ramp and 1 ns after it, over VDD, with CLK low, D low, RESET_B high and the other pins idle so that no stored bit changes. SET_B swings over a stored 1 with RESET_B high. The same run at every slew of the index gives the pin's energy from VDD at each edge.
   * - leakage
     - Three states, stored 0 and stored 1 with the clock low, and the clear asserted over a stored 1. Each is held 200 us and the supply current is averaged over the last 100 us.

The latches carry one output, Q. Their gate is GATE on sg13g2_dlhq_1, open while high, and GATE_N on sg13g2_dllrq_1, open while low. The closing edge is the one that shuts the latch, GATE falling and GATE_N rising.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus and outcome
   * - D to Q (combinational)
     - The latch is open from the start and D rises, then falls. One run gives both edges of Q.
   * - GATE or GATE_N to Q (rising_edge or falling_edge)
     - A fast pulse of the gate stores 0. D then changes with the latch shut, and the gate opens at the slew of the point, once with D high and once with D low.
   * - RESET_B to Q (clear)
     - From a stored 1, RESET_B falls with the latch shut and D low, shut and D high, or open and D high. Each entry of Q's tables is the worst over the three states.
   * - RESET_B rising to Q (preset)
     - The latch is open with D high and RESET_B low, and RESET_B rises. That is the one state in which the release moves Q, and the kit writes this arc with the timing type preset.
   * - setup of D, recovery of RESET_B
     - From each of the three starts below, the latch is open and the pin moves before the closing edge. The delay from the pin's 50% point to Q with the pin at the long end of the whole bracket is that start's reference, and a trial passes when Q follows, stays and is at most 10% later. The greatest edge of the three is written.
   * - hold of D, removal of RESET_B
     - From each of the three starts, the pin moves after the closing edge, and a trial passes when Q never leaves its level by more than 10% of VDD. The greatest edge of the three is written.
   * - pulse width of GATE high, GATE_N low, RESET_B low
     - D first passes the bit to be stored over the opposite one, and the latch shuts on it. A gate pulse opens the shut latch with D high over a stored 0, and must pass the 1 with at most 10% more delay than a long pulse. A RESET_B pulse must clear a stored 1 with at most 10% more delay than a long pulse and keep Q cleared, with the latch shut and D low or high, and the wider width of the two is written.
   * - pin capacitance
     - As for the flip-flop, after a fast gate pulse has stored 0 with D low, and with RESET_B high.

Worst over side states
~~~~~~~~~~~~~~~~~~~~~~

A table over side states takes each entry at its worst over the states on its own, the longest delay, the slowest slew and the largest energy (design review W6). Each output used to take every entry from the state with its slowest delay, so states that tied in delay but differed in slew made the slew table jump wherever the slowest state changed. On sg13g2_sdfbbp_1 at a 2.24 ns SET_B slew into 7.65 fF, the delay of Q_N lies within 0.4 ps over the four states of CLK and D, while its fall slew is 104.8 ps with CLK low and 88.5 ps with CLK high, and that grid still missed at 13 by 13 points (wisket runs, 21 December 2026, the refinement by count of sg13g2_sdfbbp_1). Under the worst over the states it holds at 9 by 10 points (wisket runs, 21 December 2026, sg13g2_sdfbbp_1 under the worst over side states).

The delay is the same under both rules. signoff times a delay in the slowest state that its when allows, and takes a slew anywhere between the states' own slews. We found that in a probe on a copy of the committed library, where the fall_transition of the RESET_B clear arc of sg13g2_dllrq_1 at 1.263 ns into 12.2 fF was moved from 84.25 to 77 ps, 8.6% under the states' largest slew of 84.27 ps, and signoff's arcs check still passed it. Filled again under this rule, the four other cells kept every delay, and every table of an arc with no side states, to the last digit. Only the slews and energies of their clear and preset arcs moved, and each only upwards (wisket runs, 21 December 2026, the fill of four cells under the worst over side states).

Energy and leakage
~~~~~~~~~~~~~~~~~~

The energy of an event is the integral of VDD times the current drawn from VDD over a window from the start of the input ramp to the end of the output's settling time, less the leakage and less the charge that the supply put on any output that rose. Each delay run gives the energy of its own events on the same grid, so every output's internal_power tables share the index of its delay tables and cost no extra run. An output that rises takes its load's current off as it flows, C times the output's slope, rather than a whole C*VDD**2 at the end. A load of 300 fF has not settled when the delay window closes, and taking off the whole C*VDD**2 there gave -204 fJ against 26 fJ settled. The current left at the end of the window, with the load's current taken off, is the leakage that the window subtracts.

Each output gets one internal_power group per related pin, with rise_power for the events in which it rises and fall_power for those in which it falls. A capture raises one output and lowers the other, so the energy of one capture stands in the rise_power of one output and the fall_power of the other, as in the kit's library. A clear or a preset only drives each output one way, and its group holds that edge alone. Each input gets a group without a related pin, from the pin capacitance run at every slew of the index, which swings the pin with no stored bit changing. Its when names the levels of the other inputs and the stored bit in that run. signoff draws side states for an input's energy, and on sg13g2_sdfbbp_1 its draw held no state with the master open to D, so a group without a when was held to states that it does not describe.

Leakage is written for three states per cell, each with the when of every input and output in the kit's order, and cell_leakage_power is their mean. The flip-flops take stored 0 and stored 1 with the clock low, and the clear asserted. sg13g2_dlhq_1 takes the latch shut over a stored 0 and 1 and open with D high. sg13g2_dllrq_1 takes it shut over a stored 0 and 1 and the clear asserted. Some inner nodes are driven by leakage alone and drift for about 100 us after the last edge, and a 10 ns hold read two states of sg13g2_dfrbp_1 at 2 to 5 times their settled value. So each state is held for 200 us in 100 ns steps, which gave the same current as 1 ns steps within 0.01%, and the mean currents of the two halves of the last 100 us must agree within 1%. These are the only runs with steps that are not tied to an input ramp.

Our energy tables hold to about 0.3 fJ or 4%, and no tighter. When the step cap of design review P6 came in, every delay and slew table moved by at most 0.32 ps, while output energies above 1 fJ moved by up to 3.9%, on GATE to Q of sg13g2_dlhq_1, and input energies by up to 0.3 fJ, 17% of the 1.4 fJ of D on sg13g2_dfrbp_2 at the slowest slew, more than the cap can explain (wisket runs, 20 December 2026, the four cells written again with the step cap). A small energy left after a large load's charge moves a lot by share. On sg13g2_dllrq_1 the supply gives the release of RESET_B into 300 fF about 440 fJ and the load's own charge takes 432 fJ of it, so 0.2% of the supply's draw shows as 11% of what is left (wisket runs, 20 December 2026, the four cells written again under the step windows).

On one core a pin capacitance run takes about 0.5 s and a leakage run 1.5 to 4.4 s, the 200 us hold included, and the energy of the outputs comes from the delay runs and costs none (wisket runs, 20 December 2026, the characterisation that added energy, leakage and sg13g2_dfrbp_2).

Latch constraints
~~~~~~~~~~~~~~~~~

A latch passes D while it is open, so Q can switch before the closing edge and its gate-to-Q delay says nothing about setup. We take latch setup on the delay from D to Q. With D well inside the open phase that delay is the transparent D to Q delay, and as D nears the closing edge it grows. Setup is where it has grown by 10%, the same pushout as for the flip-flop. Hold is the earliest change of D after the closing edge that no longer moves Q by more than 10% of VDD. Recovery of RESET_B on sg13g2_dllrq_1 follows setup with D high, since a release while the latch is open lets Q rise, and removal follows hold. The gate-to-Q delay is never used for a latch constraint. Hold and removal pass while Q holds its rail, so like a flip-flop's removal they take their reference, and with it their reach, at the short end of the bracket, where Q follows the pin. A test holds the setup to the same value within 1 ps whether the reference moves D 0.5 ns or 1 ns before the closing edge.

A latch's feedback path has nodes that float while the latch is open, and they keep what the latch did before. On sg13g2_dlhq_1 net9 lies between the NMOS gated by gate_b and the one gated by qint_b, and it floats while the open latch holds a 1. The DC operating point leaves it at +0.05 V, D passing the 1 over a 0 at -0.20 V, and the latch storing that 1 through a shut phase at +0.32 V. When the gate closes it joins qint, and the lower it sits the harder it pulls qint down against a falling D. So every setup, hold, recovery and removal point is searched from three starts, and the greatest edge is written.

.. list-table::
   :header-rows: 1

   * - Start
     - Before the trial's own edges
   * - idle
     - The operating point, with the latch open on the bit that the trial starts from. It stands for a latch left open on one bit for long.
   * - passed
     - D passes that bit over the opposite one with its 50% point at 0.3 ns, and the trial's own ramps start from 1.3 ns on. For recovery and removal D passes a 1 and RESET_B falls at 0.6 ns to clear it.
   * - reopened
     - As passed, then the latch shuts at 1.2 ns and opens again at 1.8 ns, and the trial's own ramps start from 2.5 ns on. It stands for a latch clocked every cycle on a steady D.

No one start is the worst. At 18.6 ps and 2.507 ns on both pins, the holds and the removal were longest from passed, by up to 8.2 ps over idle on the hold of D falling of sg13g2_dlhq_1 at 2.507 ns, 57.46 against 49.30 ps. Most setups were longest from idle, by up to 7.9 ps over passed on the setup of D rising of sg13g2_dlhq_1 at 2.507 ns. The setup of D rising of sg13g2_dllrq_1 at 18.6 ps and its recovery at both slews were longest from reopened, the setup at 73.64 ps against 71.17 ps from idle and 68.09 ps from passed (wisket runs, 22 December 2026, the starts of the latch searches). The start that most often gives the greatest edge runs first, idle for setup and recovery and passed for hold and removal. Each other start then runs its own reference and one trial at the edge found so far, and only where that trial fails is its own edge searched above it. A point took 18 to 21 runs where one start took 14 to 17, and 29 to 35 where a later start was the worst. Pulse widths need one start. The latch is shut before the pulse, so its feedback drives those nodes, and from idle and from passed the widths came out the same within 0.01 ps.

Searches
~~~~~~~~

A constraint's whole bracket reaches half of both ramps plus 0.6 ns to either side of the clock edge, and a pulse width's runs from zero to the ramp plus 2 ns. Every search first runs its reference, which sets the latest delay of its trials and their reach. For a check taken on a delay the reference is the long end of the whole bracket, and it must pass. A removal trial passes while Q holds its rail, so its long end shows no output edge to take a reach from, and its reference is the short end instead, where the clock still captures and which must fail. The first point of a table then searches the whole bracket. Every other point starts from a guess, a bracket 8 ps to either side of it. On the first fill of a table the guess is the sum of the two neighbours before the point less the one across, or the one neighbour on the edge of the table, and a point between the grid takes the interpolated table. An end of the bracket that does not hold moves outwards by twice the bracket, so a guess that is far off costs two runs for each doubling. A short end that passes at the limit of the whole bracket voids the point.

The points of some tables share one reference for each related slew and scan state. ``wisket study references`` runs the reference at all 49 points of every setup, hold, recovery and removal table of a flip-flop, and ``--write`` keeps in models/shared_references_tt.json the tables whose reference delays stay within 0.1 ps over the constrained slews in every column, and every removal table, whose references carry only a reach. On sg13g2_dfrbp_1 that is the setup of D rising, the hold of D falling and the recovery and removal of RESET_B, on sg13g2_dfrbp_2 the setup of D rising and the recovery and removal of RESET_B, and on sg13g2_sdfbbp_1 only the two removal tables. Elsewhere the delays spread up to 0.51 ps, and each point keeps its own reference (wisket runs, 21 December 2026, reference runs over whole tables). In a listed table the references at the fastest and slowest constrained slew run before the first point of a column, and where their delays agree within 0.1 ps every point of the column takes the smaller delay and the later reach of the two and runs no reference of its own. The ends alone are not enough. Without the list they would have shared a column of the hold of D falling on sg13g2_dfrbp_2 in which a slew lay 0.105 ps from the shared delay. A shared reference has shown neither end of a bracket, so a first point that searches the whole bracket runs both. The shared references are kept with each round of a refined table. A latch times its reference from the constrained pin, which moves with that pin's slew, so a latch shares none, and a corner with no list shares none either.

Inside the bracket each trial halves it. Every grid search ends with a bracket of at most 0.5 ps and writes its passing end, and the halvings follow from the bracket and the resolution, so the runs are bounded by count. We also tried a pair of trials a quarter picosecond to either side of where the delays of the two ends put the edge, by false position. In two characterisations, one with each way, the five constraint tables that both finished took 5,394 runs by false position against 5,303 by halving, and the pulse widths 451 against 464 (wisket runs, 19 December 2026, false position against halving). The delay flattens or turns sharply near the edge, so the pair seldom straddles it, and the searches halve.

We search the grid to 0.5 ps rather than 1 ps because the refinement below compares the table with a direct search against half the bound, which is 1 ps where a constraint is under 40 ps.

Points between the grid
~~~~~~~~~~~~~~~~~~~~~~~

The arcs bound is 5% or 2 ps, whichever is larger, between points as on them. After the grid of a table is run, each cell is checked at four points, a quarter and three quarters of the way across each axis, against the bilinear interpolation of the table. We check off the middle because the tables bend most near the fast end of an interval, and a check at the middle of a cell passed there while the table missed nearer the corner (design review C6). We took quarters rather than thirds so that the constraint bench, which runs at thirds, still sees points that no characterisation run saw (design review D3). On the setup of D falling of sg13g2_dlhq_1, checks at thirds took the table to 12 by 13 points in 4,826 runs, where quarters took it to 11 by 12 in 3,864, and a draw of 30 points found the same worst point for both, 0.46 of the bound (wisket runs, 21 December 2026, checks at thirds against quarters).

A cell whose worst check lies further off than half the bound gets more checks, a quarter and three quarters of the way along each of its four edges. An interval gains a point where a check along it misses. The point goes a quarter of the way along where only the checks at a quarter miss, three quarters of the way where only those at three quarters miss, and to the middle where both do. A cell whose edges all hold splits both its intervals at their middles. The new rows and columns are run and their cells checked in turn, and refinement goes on while a cell misses, until each axis holds 13 points, ``grid.MOST_POINTS``. When an axis has room for fewer points than its cells want, the intervals with the worst misses get them first, and among equal misses the faster. A table that still misses the full bound then is left out of the Liberty, and signoff/pending lists it under left_out with its measured error.

We chose a count of 13 points per axis, the kit's seven and six more. It lets each of the kit's six intervals gain a point, or the first interval, where the tables bend most, be cut again and again, and it bounds the grid of a table at 169 searches. At that count a hold table cost about six times a table that holds at once (wisket runs, 21 December 2026, constraint tables written again at ec71fb6).

A delay grid checks a point with one direct run, which gives every table of the point at once. A search grid checks a point with a search that starts from the interpolated table, with a bracket as wide as the check's tolerance to either side, and stops as soon as that bracket holds. Where the table holds, the two ends of the bracket settle the check in two runs, three where the point runs its own reference, against about eight for a search to 0.5 ps from the same guess. Only a point outside is then searched on to 0.5 ps, from where the first search ended, so that its error is measured. The tolerance is half the bound taken on the edge rather than on the table, 1 ps below 40 ps and 2.5% of the table's value over 1.025 above it, because the 5% bound shrinks with an edge nearer zero than the table.

Constraint grids start from the kit's slew index on both axes, seven points from 18.6 ps to 2.507 ns, dense at the fast end. Before, they started from the four points of the kit's constraint template, 18.6 ps, 516 ps, 1.263 ns and 2.507 ns, and split cells at their arithmetic middles, so their first interval ran to 267 ps and its checks sat at 143 ps. Pulse width tables start from the same seven points and check each interval a quarter, a half and three quarters of the way across with full searches. An interval gains the check on the side that misses, or its middle, so the new point costs no run. Delay grids start from the kit's slew and load index and follow the same refinement. The delay grids of sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhq_1 and sg13g2_dllrq_1 in the committed library were refined earlier, at the middles of their cells and twice at most, and they keep that index, since signoff's arcs check holds every one of them between points. Both CLK arcs of sg13g2_dfrbp_1 gained loads of 6.6 fF and 12.2 fF that way, and both RESET_B arcs 12.2 fF, because the output slews bend sharply between 1 fF and 23.4 fF, where the cell's own capacitance dominates (wisket runs, 19 December 2026, the characterisation of sg13g2_dfrbp_1).

The max_capacitance of an output is the largest load that our tables of that output cover. The writer takes it from the end of the load index of the output's cell_rise, cell_fall, rise_transition and fall_transition tables, and refuses an output whose tables end at different loads or that has no delay table. A test reads the committed library and checks that every delay table of each output ends exactly at that output's max_capacitance.

``wisket study offgrid --cell CELL --seed 20261221 --per-table 7`` draws seven points in each constraint and pulse width table of a cell, uniform in log slew inside the table's index on each axis. At each it holds the interpolated table to a search of the whole bracket to 0.5 ps, the constraint bench's own, and it prints the worst error over the bound and writes build/report/offgrid_CELL.csv. It is a score and never a gate, and what it misses stands in signoff/pending. The generator takes the seed and the cell's name, and every table that a cell carries takes its draw whether or not the Liberty holds it, so one seed puts the same points in a table of any library. On the library that the refinement by a count of points wrote, none of its 217 points in 31 tables missed, and the worst lay at 0.66 of the bound, where the library before had missed at 3 of 133 points, worst at 1.39 (wisket runs, 21 December 2026, the off-grid draw with seed 20261221).

The constraint bench
~~~~~~~~~~~~~~~~~~~~

``wisket bench constraints`` is a signoff bench. signoff runs it once per corner with the netlist and the header of that corner, and it checks that the header loads our corner's models at our temperature and supply. It reads the corner's Liberty and, for each setup, hold, recovery, removal and pulse width table of one cell, runs a direct search at three fixed points between the index points. signoff runs it once for each characterised cell, as the benches constraints (sg13g2_dfrbp_1), constraints_sg13g2_dfrbp_2, constraints_sg13g2_dlhq_1 and constraints_sg13g2_dllrq_1. They lie a third and two thirds of the way across the first, a middle and the last cell of the table, so that no characterisation run has seen them, and the last is in the last interval of both axes. Each search covers the whole bracket and ends within 0.5 ps, with the characteriser's pass criterion. The bench prints the error of each point over the bound, the larger of 5% and 2 ps, then the worst point by name and ``error_ratio``, which signoff holds to at most 1 as the spec rows constraint_between, constraint_between_sg13g2_dfrbp_2, constraint_between_sg13g2_dlhq_1 and constraint_between_sg13g2_dllrq_1. A latch's points take the latch searches, from all three starts. A table that the Liberty lacks fails the bench unless signoff/pending lists it as left out.

The bench of sg13g2_sdfbbp_1, constraints_sg13g2_sdfbbp_1, runs as the spec row constraint_between_sg13g2_sdfbbp_1 over the four pulse widths until the cell's other tables come. The four other benches ran 93 points and 1,553 runs in CI at 17db20d, where they had run 57 points and 1,010 runs before the tables that the count of points brought back (wisket runs, 21 December 2026, CI at 17db20d on six cores), and that of sg13g2_sdfbbp_1 ran 12 points and 276 runs (wisket runs, 21 December 2026, the constraint bench of sg13g2_sdfbbp_1).

Yosys mapping
~~~~~~~~~~~~~

``wisket map --lib LIB`` maps each design of synth/ whose target cells the Liberty holds, with ``dfflibmap`` alone, since abc refuses a library with no combinational cell. The script is synth/map.tcl, run by ``yosys -c``, because it takes the Liberty and the design from the environment, which a .ys script cannot read. Yosys 0.69 refuses the multi-bit $dff and $dlatch cells that ``proc`` makes, so ``simplemap`` splits them first. The mapping fails when Yosys fails, when ``stat`` still counts any $_ cell, or when the mapped cells differ from the design's expected counts. A Liberty that holds the target cells of no design fails too.

.. list-table::
   :header-rows: 1

   * - Design
     - What it holds
     - Mapped onto
   * - synth/shift_register.v
     - four stages, rising clock, reset low
     - 4 sg13g2_dfrbp_1
   * - synth/latch_pipeline.v
     - two bits through four stages, open while the enable is high and low in turn, the low stages with a reset
     - 4 sg13g2_dlhq_1 and 4 sg13g2_dllrq_1
   * - synth/direct_instances.v
     - a scan chain of two sg13g2_sdfbbp_1 into two sg13g2_dfrbp_2, each instantiated by name
     - linked, 2 sg13g2_dfrbp_2 and 2 sg13g2_sdfbbp_1

The low stages carry a reset because Yosys 0.69 maps a low-enable latch without one onto sg13g2_dlhq_1 behind a $_NOT_ rather than onto sg13g2_dllrq_1 with RESET_B tied. ``make test`` maps onto the fresh CI sample and the committed library.

dfflibmap never picks sg13g2_dfrbp_2, whose function is that of sg13g2_dfrbp_1, or a scan flip-flop, so the third design instantiates both and synth/link.tcl links it instead of mapping it. Yosys reads the Liberty with ``read_liberty -lib``, and ``hierarchy -check`` refuses a cell or a port that the Liberty lacks. Without -check the same design links with a port name that the cell does not have. ``proc`` then turns any flip-flop written as behaviour into a $dff, which the judge refuses beside the instances, and ``check -assert`` refuses two drivers on one net. Neither catches an input left off an instance, so Yosys writes the linked netlist as JSON and every instance must connect every pin that the Liberty gives its cell, to a net or a constant, never to nothing, x or z. The design links against every Liberty that holds both cells, and the CI sample, which holds only sg13g2_dfrbp_1, lists it as not linked.

The CI sample
~~~~~~~~~~~~~

Every CI run characterises a fixed part of sg13g2_dfrbp_1 afresh, and signoff's rebuilt check holds it to the committed lib/sample within 1%. The sample is there to show that our code, the kit and ngspice still give the figures we committed, so it runs the CLK arcs, one setup search and one pulse width search, with the pin and leakage runs, rather than every table of the cell. It holds the tables below, named as ``wisket characterize`` names them and listed in wisket/cells/sample.py.

.. list-table::
   :header-rows: 1

   * - Table
     - What it writes
   * - outputs from CLK
     - the delays and slews of Q and Q_N from CLK, with their energies
   * - setup rise of D
     - the rise_constraint of setup_rising on D
   * - pulse width of CLK low
     - the fall_constraint of min_pulse_width on CLK
   * - pin capacitance and input energy
     - the capacitance and energy of CLK, D and RESET_B
   * - leakage
     - the three leakage states and cell_leakage_power

The full characterisation chooses the index of every table. The sample run, ``wisket characterize --sample-only --grids lib/wisket_tt.lib``, takes those index points from the committed library, fills the sample's tables on them and refines nothing, so that the rebuilt check compares tables on the same points. The cell's other tables do not run at all.

``wisket characterize`` and ``wisket liberty`` write lib/sample from a full result too. They cut it down to the sample's tables first, so a full run writes exactly the tables that a sample run fills, while the corner's Liberty keeps every table. The writer refuses an input without a capacitance and Yosys maps onto the ff group, so the sample keeps the capacitance of every input and the cell's ff group. Each output's max_capacitance comes from the CLK arcs.

The sample drops nothing that signoff checks. The rest of the cell, the RESET_B arcs, hold, recovery, removal and the other pulse widths, is judged between points in every CI run by signoff's arcs check and our constraint bench on the committed library. The rebuilt check compares the committed sample with the rebuilt one table by table, and both are written from the same list.

The committed library
~~~~~~~~~~~~~~~~~~~~~

lib/wisket_tt.lib holds all five cells at tt, and lib/sample the CI sample cut from it. ``wisket characterize --grids LIB`` fills each cell that LIB holds on that library's index and refines it no further, and refines afresh each cell that LIB lacks. ``--refine-searches`` keeps the committed index of each delay grid and refines every constraint and pulse width table afresh from the kit's slew index. A constraint table filled again on a fixed index moves within the 0.5 ps of a search, at most 0.38 ps when energy and leakage came in, because a search then starts from other neighbours than during refinement (wisket runs, 20 December 2026, the characterisation that added energy, leakage and sg13g2_dfrbp_2).

The constraint and pulse width tables of sg13g2_dfrbp_1 and sg13g2_dfrbp_2 come from their refinement by a count of points, which left none of them out (wisket runs, 21 December 2026, constraint tables written again at ec71fb6). The four cells of that run were then filled again on their index under the worst over side states (wisket runs, 21 December 2026, the fill of four cells under the worst over side states). sg13g2_sdfbbp_1 was refined under the same rule and filled again on its refined index, and ``wisket liberty`` wrote the library from the results of both fills (wisket runs, 21 December 2026, sg13g2_sdfbbp_1 in the Liberty at a86fc1a). The latches' constraint and pulse width tables were then refined again from the three starts, which left none of them out and took 52,050 runs, 2.3 times the 22,552 of the refinement before, while their delays, energies and pin figures came out the same to the last digit. ``wisket liberty --replace`` wrote the two latch groups again and kept the other three cells as they stood (wisket runs, 22 December 2026, the latch constraint tables from three starts).

sg13g2_sdfbbp_1 is in the Liberty with its delays, pulse widths, pin capacitances, energy, leakage and clear and preset, while its 16 setup, hold, recovery and removal tables are still being refined. Each of them stands in signoff/pending under its left_out row, which says that STA makes no such check (design review P7). In the run that refines them, the first two finished about 9,800 s after the constraint step began (wisket runs, 21 December 2026, sg13g2_sdfbbp_1 under the worst over side states).

What signoff holds
~~~~~~~~~~~~~~~~~~

signoff's reference check holds the median error of our delays and slews against the kit's tables at tt to 10%. In CI at 813ce4a it was 1.59%, and our constraints of the four cells then lay 19.3% from the kit's at the median, which signoff notes and does not judge (wisket runs, 20 December 2026, CI at 813ce4a on six cores). The setup and hold definition below looks at where that difference comes from.

signoff's arcs check holds each leakage state and each pin's rise plus fall energy to a fresh ngspice run within a factor of 1.35. In that CI run our leakage lay 0% to 17% under its value in each of the 10 states that it ran, since it counts the current of every source where we count VDD's alone. We hold pin capacitance to 5% of a small-signal admittance integrated over the swing, for the pins of sg13g2_dfrbp_1 and of sg13g2_dlhq_1 (tests/test_pin_capacitance.py). That comparison held nothing until design review F10, and it passes at 5% now.

Runs and time
~~~~~~~~~~~~~

A trial costs what its time points cost. ``wisket study trials --workers 1`` runs a fixed list of 48 search trials of each of sg13g2_dfrbp_1 and sg13g2_sdfbbp_1 at tt, at each end of the slew index with pin and clock at the same slew. Each setup and hold of D, recovery and removal of RESET_B, and CLK pulse width has its reference and a trial 4 ps to either side of its edge, and the three run in one worker in that order, so that the two others take their latest delay and their reach from the reference as in a search. It gives each trial's CPU seconds, time points and whether it ran again, and ``--list`` writes the list as JSON so that other code can run the same trials. ``--steps fine`` runs every step at the fine cap, as all runs did before the windows, and ``--steps windows`` is the policy above. The time points repeat from run to run, and CPU seconds vary less than wall seconds under load. Before this study took both cells, it ran 48 transients of sg13g2_dfrbp_1 alone, with CLK to Q runs at 1 fF and 300 fF, and its seconds moved by up to 40% between two runs under the same load (wisket runs, 20 December 2026, the study of trials at 03806fd).

Against the code of 5ac7e89, with one reach for every edge and a reset before every run, the fixed list of sg13g2_sdfbbp_1 now takes 0.509 of the CPU time in whole processes and 0.497 timed trial by trial, just short of the half that the repair asked for, which signoff/pending holds open as unmet:trial_cost_sg13g2_sdfbbp_1. At 18.6 ps, where 21 of its 24 trials ran twice before and one does now, it takes a third. At 2.507 ns, where 6 ran twice, it takes 0.61, since most of the fine steps of those trials fall inside the 4.18 ns ramps. The list of sg13g2_dfrbp_1, which never ran twice, takes 0.893, the reset and the quiet edges (wisket runs, 21 December 2026, the trials of both cells against 5ac7e89). The 18 fixed points of tests/test_stability.py moved by at most 0.50 ps, one step of a search, and the five constraint benches kept their error ratios to the fourth digit (wisket runs, 21 December 2026, the fixed points and benches against 6ba9d5f).

Under the windows the search trials take 43% to 63% fewer time points, and most of the gain lies at the slow slews, where a ramp of 4.2 ns took 840 fine steps. A delay run into 300 fF keeps almost all of its points, because its reach covers the slow output edge. ngspice's own count of Newton iterations falls less than the points, since a long step takes more iterations to converge. Each trial also paid about 0.09 s for the ``reset`` that applied its alterparam values then, whatever its steps (wisket runs, 20 December 2026, the study of trials at 03806fd), which the runs altered in place no longer pay.

``wisket study steps`` runs a fixed list of points under both policies and compares them, and tests/test_stability.py runs the same list in every CI run. The list holds 18 grid points of sg13g2_dfrbp_1: the CLK arcs at three points and the RESET_B arcs at three points and side states, from 18.6 ps into 1 fF to 2.507 ns into 300 fF, and the setup, hold and pulse width searches at both ends of the slew index, each started from its edge as ``wisket study trials`` lists it. The study then runs every point of the constraint benches of the four cells in the Liberty under both policies, on the committed library. A searched edge must agree within 0.5 ps, a delay or slew within 0.5 ps or 0.5% of the smaller value, and a bench's error ratio must move by less than 0.05. The study met all three, and every bench edge came out the same under both policies, since a search's result moves only when one of its trials passes under one policy and fails under the other (wisket runs, 20 December 2026, the study of the step policies at 03806fd).

The constraint and pulse width tables of a cell run together, one thread each and sharing the workers, so each table's time in a characterisation is the wall time until it was done. wisket runs gives the runs and seconds of each characterisation table by table.

CI on two cores
~~~~~~~~~~~~~~~

CI is held to the hour, and on two cores we hold the whole of ``.ci/run`` to 1,800 s and signoff's spec rows, the constraint benches, to 360 s. We time it in a fresh clone held to two cores with taskset and with an empty HOME, and take the step times from its log and from the times at which each step wrote its files. Two-core runs of one commit have varied by about a fifth (wisket runs, 20 December 2026, CI on two cores at 6b92dff). signoff runs its logic, arcs and spec checks side by side, so their seconds overlap. signoff's arcs check simulates with its own decks, which our step policy does not touch.

At 4fff51a, with the trials' own reaches and no reset, ``.ci/run`` took 729 s on two cores, and the spec check, the five constraint benches and the paths bench, 285 s beside the logic and arcs checks, both within their targets. Against d0983ab pytest fell from 558 s to 282 s and the CI sample from 269 s to 105 s. signoff's own logic and arcs checks, which simulate with signoff's decks, fell by about half as well, so part of every fall comes from a quieter machine rather than from this change (wisket runs, 21 December 2026, CI on two cores at 4fff51a). The coupled nets add little, about 7 s of pytest, 8 s for ``wisket check nets`` and 18 s for the two faults (wisket runs, 21 December 2026, CI on two cores at d0983ab). The CI sample fell most when it was cut from all 18 tables of sg13g2_dfrbp_1, 2,271 runs, to 5 tables, 534 runs, whose searches take the windows (wisket runs, 20 December 2026, CI on two cores at 6b92dff).

At e916b99, with each latch point searched from three starts, ``.ci/run`` took 1,295 s on two cores, within its 1,800 s, and the spec check 530 s beside the logic and arcs checks. Run alone on the same two cores, the spec check took 585 s there and 451 s at 2e19c1a, so today's machine is slower than at 4fff51a, and the latch benches' 804 runs, against 633, add part of the rest. The spec check is past its 360 s, and signoff/pending holds that open as unmet:constraint_bench_two_cores (wisket runs, 22 December 2026, CI on two cores at e916b99).

Coupled RC nets
---------------

Layer RC
~~~~~~~~

The nets take their resistance, ground capacitance and coupling from one source, the extract section of the kit's Magic tech file, so that the three figures of a corner belong together. The style ngspice() serves tt, ngspice(hrhc) ss and ngspice(lrlc) ff. Each style gives a layer's sheet resistance, its area and perimeter capacitance to substrate, and its sidewall coupling to a neighbour as a coefficient over the spacing plus an offset. Widths and minimum spacings come from the tech LEF. Its RPERSQ is the high R figure (0.103 ohm per square on Metal2, the value of the hrhc style) and is never used.

A neighbour shields the fringe of the edge that faces it. Magic keeps a share of 2/pi atan(0.02 Ca s) of that edge's perimeter capacitance, with the area capacitance Ca in aF/um² and the spacing s in um (FRINGE_MULT of its ExtCouple.c), and drops the rest. At minimum spacing on the thin metals only 5% to 12% of that fringe is left, so a wire beside its neighbour has about 55% of the ground capacitance of a wire alone, and the plain sum of area and both perimeters would overstate it by 51% to 92%. We take the same share, and past Magic's side halo of 8 um a wire counts as alone.

.. list-table:: Layer RC at tt, minimum width, per um (``wisket study layers`` at 5e084f6)
   :header-rows: 1

   * - Layer
     - Width, spacing (um)
     - R (ohm)
     - Ground alone (aF)
     - Ground beside (aF)
     - Coupling at s (aF)
     - Coupling at 2s (aF)
   * - Metal2
     - 0.20, 0.21
     - 0.44
     - 73.2
     - 40.1
     - 231.5
     - 105.9
   * - Metal3
     - 0.20, 0.21
     - 0.44
     - 65.1
     - 34.8
     - 228.4
     - 100.5
   * - Metal4
     - 0.20, 0.21
     - 0.44
     - 60.0
     - 31.6
     - 231.4
     - 116.8
   * - Metal5
     - 0.20, 0.21
     - 0.44
     - 56.5
     - 29.5
     - 230.0
     - 120.5

``wisket study layers`` has Magic itself draw two parallel wires of each metal at minimum width, at minimum and double spacing, 100 um and 200 um long, and extract them in each style. The difference of the two lengths takes out the wire ends. Over Metal1 to Metal5 and TopMetal1 at the three corners, Magic's ground capacitance equals ours to 0.01%, and its coupling lies within 6.92% of ours, the largest on Metal3 at ff (wisket runs, Undated runs, wisket study layers at 5e084f6). Magic keeps the sidewall offset in steps of 0.01 um, so -0.051 um becomes -0.04 um, while we take the offset as the tech file writes it. tests/test_layers.py holds Metal2 and Metal3 at both spacings and all three corners within 10% of Magic.

The kit's other sources disagree with Magic and with each other. ``wisket study layers`` reads them too, and none of them gates anything. For Metal2 at 0.2 um wide and 0.21 um apart they give 117.6 aF/um of coupling to one neighbour in the IHP OpenRCX patterns and 459.9 aF/um in the OpenRCX magic rules, against Magic's 231.5 aF/um (wisket runs, Undated runs, wisket study layers at 5e084f6).

The OpenRCX magic rules hold about twice Magic's coupling at every spacing, and OpenRCX applies that figure to each neighbour. The IHP patterns are the rules that the flow scripts' platform uses, and they put no coupling past 0.21 um, where they fold it into the fringe. The ITF estimates take the stack with ground at the top of its Trench dielectric, the one choice that gives Magic's area capacitance back. A two-dimensional field solve of the same ITF stack, a probe outside the repository, gave about 125 aF/um, near the IHP patterns and a little over half of Magic's figure. Our nets take Magic's, as the architecture does, and design review row N4 keeps the spread.

The cases
~~~~~~~~~

``wisket nets`` reads tests/cases/plan.toml and writes one case for every layer, spacing and coupled span: Metal2 to Metal5, minimum and double spacing, and coupling over the whole line, its near half or its far half, 24 cases in all. Its fixed seed draws the rest of each case. Drivers, receiver counts of one to three, receiving pins and the aggressor's direction are each dealt out about equally over the cases in a shuffled order, so every one of the five cells drives four or five victims and every receiving pin among D, CLK, GATE, GATE_N and SCE appears. The aggressor's driver and its receiver, a D pin, are drawn from the five cells. A case's folder is named by its layer, spacing and span, such as metal2_min_whole.

The victim is a straight trunk from its driver's Q. The last receiver sits at the trunk's end, and the others on stubs of 10 to 60 um off the trunk, at a fifth to nine tenths of its length, which makes a branching tree. The aggressor runs beside the trunk at the case's spacing over the coupled span only, driven by its own Q from the end nearer the victim's driver or from the far end, with its receiver at the other end. Every piece of wire is cut into equal segments of at most 5 um, with half of each segment's capacitance at either end, and each coupling capacitor joins the victim and aggressor nodes at one place along the span. The wire between the pins is all we model. Vias and the cells' own pin shapes are left out, and the receivers' pin loads come from our Liberty, not from the net files.

A case's length is drawn between 200 and 1000 um, in steps of 10 um, and capped so that neither driver is overloaded in the high C style (design review R10). The load on the victim's driver is its ground capacitance, twice the coupling, which is the Miller load of an opposite aggressor, and the pin loads, the larger of each pin's rise and fall capacitance. The aggressor's load counts the same way, and both must stay within their Q pins' max_capacitance. On Metal2 at minimum spacing coupled over its whole length, the cap falls near 530 um, as the architecture expects. The cap at ss stands in each case.toml's first line.

.. list-table:: The files of a case, each written by ``wisket nets``
   :header-rows: 1

   * - File
     - Contents
   * - case.toml
     - the drawn case: layer, width, spacing, length, span, direction, segment, drivers, receivers with their taps, stubs and pin loads
   * - net.sp
     - the subcircuit coupled_net of both lines, ports at the drivers' and receivers' pins
   * - net.spef
     - detailed SPEF of both nets, every coupling capacitor listed in both
   * - net_c0.spef, net_c1.spef, net_c2.spef
     - the same with the coupling grounded at factors 0, 1 and 2 on both nets
   * - net_pi.spef
     - reduced SPEF of both nets, each line as a small \*D_NET that OpenSTA reduces to its pi and its Elmore delay to each receiver
   * - top.v, top.sdc
     - the gate-level top that OpenSTA times, with a port for every other input, and its clocks and input slews

The nets are written at tt. The high and low RC styles are in layers.py, and the ss and ff nets come with those corners (unbuilt:nets_ss_ff).

The net check
~~~~~~~~~~~~~

``wisket check nets`` reads each case.toml and computes from it and the layer RC alone what the files must hold: the coupling, the coupled length times the coupling per um; each line's ground capacitance, in and out of the span and along the stubs; and the resistance from each driver to each of its receivers. It never reads one written file to set the expectation of another (design review R3). In net.sp, the resistors from each driver's port make that line, every capacitor to ground must hang on one of the two lines, and every other capacitor must join the victim to the aggressor. Each total must agree within 1%, each receiver must be on its own line at the right resistance, and each line must be a tree. The detailed SPEF is held to the same, with every receiver in its net's \*CONN and joined to the driver through \*RES. Each grounded file must hold no coupling capacitor, its totals must carry the factor times the coupling, and each of its nodes must carry what net.spef gives that node with its coupling grounded at the factor. A case that overloads a driver at ss fails too. ``make test`` runs the check on the committed cases, and a test writes all 24 again from the plan and holds them byte for byte to the committed files.

OpenSTA 3.1.0 reads a SPEF with a wrong net total, a pin left out of \*CONN, a coupling listed in one net only, where it drops the capacitor from the net that leaves it out, and another unit scale without a word (design review N1). Our SPEF reader refuses each of these. The check also has OpenSTA read every SPEF of every case with our Liberty, top.v and top.sdc through sta/net_load.tcl. Any warning or error fails, and so does a driver with no parasitics or a load pin with no resistor path. The load that each driver sees must then grow by the case's coupling from net_c0.spef to net_c1.spef and again to net_c2.spef, within 1%.

The reduced nets
~~~~~~~~~~~~~~~~

reduce.py takes one line of a case with its receivers' pin capacitances at their nodes. With the coupling grounded at a factor it walks the line's tree from the driver with the same walk as the Elmore delays (case.tree). Seen through a series resistor r, a subtree's admittance Y becomes Y / (1 + rY), and the subtrees of a node add, which gives the first three moments of Y(s) = y1 s + y2 s² + y3 s³ at the driver. The pi of O'Brien and Savarino matches them with C1 = y2²/y3 behind R1 = -y3²/y2³ and the rest of y1 at the driver as C2, which is also how OpenSTA's own reduction names them. A loop, a resistor or capacitor that the driver does not reach, a line with no capacitance or no resistance, and a pi with a part at or under zero all fail. A receiver that no resistor reaches gets no Elmore delay, so that a writer that drops a receiver's wire still writes a net for the check to refuse.

A quiet neighbour is no ground, though. Its own driver holds it, and a switching line drags it part of the way, so the line sees less than its whole coupling while it switches (design review C11 and N11). net_pi.spef therefore reduces each line with the other line in place, held at its driver through the resistance of a quiet Q pin (below). The pair is no tree once the coupling joins the lines, so these moments come from the nodal equations of both lines. With the driver's node at 1, G m0 = -g and G mk = -C m(k-1), and each yk is the current of the driver's row. The first moment still holds the whole coupling, since at DC the other line sits at its rail, and so do the Elmore delays, which we take with the coupling grounded once. Only the higher moments move, and with them the pi puts part of the coupling behind its resistance. A neighbour held through nearly no resistance at its driver gives the pi of net_c1.spef on a line without its own resistance, and a test holds that to a hand reduction of a victim coupled to a held node.

net_pi.spef holds each line as a small \*D_NET, which OpenSTA reduces to a pi and Elmore delays by the same moments and the same walk on every edge at min and at max. The architecture names an \*R_NET for this file, but OpenSTA 3.1.0 keeps an \*R_NET for the rising edge at max only (design review N9). reduce.pi_tree builds it from the line's pi and Elmore delays. Each receiver hangs from the driver's pin through a resistor of its Elmore delay over its pin capacitance, which takes delay times pin from -y2 and delay squared times pin from y3. What is left of the three moments, with the pins taken off y1, makes a pi of its own, C2 on the driver's pin and C1 on one node of the net behind R1. Every case leaves enough for that. A net whose receivers' branches took all of y2 would fail to write rather than give a wrong tree. The values are in fF and ohm to nine digits, and the total is the wire's and the whole coupling, as in net_c1.spef. Read back with the case's pins, the written trees of the 24 cases give the moments of their lines within 1.04e-8 and their Elmore delays within 4.5e-9. OpenSTA adds each pin's capacitance of the edge that it times, so its pi of a falling edge holds the few aF by which a pin's fall capacitance differs from its rise.

Quiet Q pins
~~~~~~~~~~~~

``wisket quiet`` measures how hard each cell's quiet Q holds its level and writes models/quiet_tt.json, which is committed and says what wrote it. Each cell stores its bit as in the path decks below, and the inner nodes of that resting state seed a DC operating point in which a voltage source forces Q off its rail. The figure is the chord of Q's I-V from the rail to 10% of VDD towards the other rail, the band that a quiet pin may leave its rail by.

.. list-table::
   :header-rows: 1

   * - Cell
     - Held at 0 (ohm)
     - Held at 1 (ohm)
   * - sg13g2_dfrbp_1, sg13g2_sdfbbp_1, sg13g2_dlhq_1, sg13g2_dllrq_1
     - 1113.2
     - 1871.5
   * - sg13g2_dfrbp_2
     - 556.6
     - 935.8

The four single-strength cells give the same figures to the digit. The reduced nets hold a neighbour through the mean of its driver's two figures, 1492 ohm or 746 ohm, because a timer does not know at which level a quiet neighbour rests. A test measures the model again in every run of the tests and holds it to the committed file within 0.1%, and a second run with a current source of the chord's current in place of the voltage source must put Q at 10% of VDD off its rail within 0.1 mV. This is the slope of the quiet I-V tables of the architecture at one point, and those tables come with the Thevenin drivers.

We measured what OpenSTA 3.1.0 makes of it on metal2_min_far with our Liberty, and tests/test_reduce.py holds each answer.

.. list-table::
   :header-rows: 1

   * - Question
     - Run
     - Answer
   * - Which capacitance sits at the driver?
     - A detailed victim with 100 fF at the driver's pin and 1 fF behind 5 kohm, against two \*R_NET with C2 and C1 of 100 fF and 9.103 fF (the far 1 fF and the pins) one way and the other
     - C2. The detailed net and C2 = 100 fF both give a Ceff of 108.114 fF and a rising CLK to Q of 444.500 ps. With C1 = 100 fF, Ceff is 18.80 fF and the delay 198.851 ps.
   * - In what unit is \*RC read?
     - \*RC 0.05 under \*T_UNIT 1 NS against \*RC 50 under \*T_UNIT 1 PS, and \*RC 0.00001 under 1 NS
     - The file's \*T_UNIT. Both of the first read back as 50.0 ps with the same wire delay of 49.26 ps, and the last reads back as 10 fs, which is also its wire delay, as the calculator takes an Elmore delay under a thousandth of the driver's slew as the wire's delay.
   * - Which edges use the pi?
     - The pi that OpenSTA holds on the driver, and the rising and falling CLK to Q
     - Of an \*R_NET, the rising edge at max only. The falling edge and the min analysis find no pi and load the driver with the pins alone, 8.111 fF on the victim of metal2_min_far where the pi holds 108.08 fF, with no wire delay. A \*D_NET gets a pi and Elmore delays of its own on every edge at min and at max, which is why net_pi.spef holds \*D_NET (design review N9).
   * - What load does Net_capacitance give?
     - net_pi.spef against net_c1.spef on the 24 cases
     - The tree's capacitance and the pins', as for any \*D_NET, within 3.7e-6 of net_c1.spef. It holds one figure for both edges, so the check uses the pi of each edge itself.

The net check reads net_pi.spef with the strict reader of the detailed SPEF, which also refuses an \*R_NET, and each net must have one driving pin and no coupling capacitor. It reduces each tree with the case's pins as OpenSTA does. Each line must be driven by the case's driver and cell, reach each receiver and no other pin, and hold a total within 1% of the case's wire with the whole coupling. Each Elmore delay must lie between the receiver's path resistance times its own pin and times the whole load. OpenSTA then times the case on net_pi.spef with dmp_ceff_elmore, where any warning, an unannotated driver or a failed effective capacitance iteration fails. It must hold a pi and an Elmore delay to each receiver on both edges at min and at max. Each pi must carry the case's wire and coupling with the Liberty's pins of its edge within 1e-6, and each Elmore delay must keep within the same bounds, which all 24 cases meet. net_c1.spef could not set that figure, since its six digits and OpenSTA's larger pin capacitance per edge put its own load up to 4.0e-5 away from the case.

The two faults of the net writer are [[fault]] entries of signoff/wisket.toml. The patch tests/faults/coupling_grounded.patch ties each coupling capacitor to ground at its aggressor end, and tests/faults/receiver_dropped.patch leaves the last receiver of every case off its net. signoff writes the nets again in a copy with the patched writer and runs the net check there, which fails on all 24 cases with the coupling at 0 fF, or with the receiver off the victim net. The copy's commands run ``build/venv/bin/python -m wisket``, because the venv's own ``wisket`` script would import our unpatched package through its editable install (design review N7).

Whole timed paths
~~~~~~~~~~~~~~~~~

A case's victim path runs from the launching clock pin of its driver, through the driver's clock to Q arc and the net, to each receiving pin. The launching edge is CLK rising on the flip-flops and the opening edge on the latches, GATE rising on sg13g2_dlhq_1 and GATE_N falling on sg13g2_dllrq_1. We time it twice, once in OpenSTA with our Liberty and once at transistor level, and compare the delay from the clock pin's 50% point to the receiving pin's, and the slew there, on both edges of Q.

sta/paths.tcl reads lib/wisket_tt.lib, top.v and top.sdc and one SPEF of the case, each reader quiet, and times it with one calculator. It reads the SPEF with read_spef and sets no parasitics of its own, so it times what a user of the file gets. Under dmp_ceff_elmore it then fails unless OpenSTA holds a pi and an Elmore delay to every load on both edges at min and at max, since an edge without them is timed into the pins alone. We run five such sessions per case. It shares its quiet reader with sta/net_load.tcl through sta/quiet.tcl, which fails any step that prints a warning or an error, and any in which the effective capacitance iteration gave up, which OpenSTA only reports with its dcalc_error debug switch on.

.. list-table::
   :header-rows: 1

   * - Calculator
     - SPEF
     - What it stands for
   * - lumped_cap
     - net_c1.spef
     - the claim under study, the driver into the whole load with no wire delay. It gives the same arrivals as set_load of that total with no SPEF.
   * - dmp_ceff_elmore
     - net_pi.spef
     - our reduced net, the path_delay row
   * - arnoldi
     - net_c0.spef, net_c1.spef, net_c2.spef
     - the detailed line with its coupling grounded at 0, 1 and 2

top.sdc propagates its clocks. An ideal clock reaches its pins with no slew at all, whatever the port's input transition, and in a probe the launching arc of metal2_min_whole came out 40.6 ps fast that way (wisket runs, 21 December 2026, the probes of the path decks). That is design review N10. A path lists its pins back to the clock port, and the script takes the one path at each receiving pin that came through the driver's clock pin. D arriving while a latch is open makes a path of its own, which can be the worst arrival at the pin. Each session writes its SDF, and a second session reads it back onto the design with every arc annotated, no warning, and every delay within 2 fs.

wisket/nets/playback.py builds one transistor-level deck per case from the extracted cells, net.sp, and the corner's models, supply and temperature. The victim driver's clock is a ramp at top.sdc's 0.0966 ns, and it launches Q rising and then falling, with D set 0.5 ns before each launch at the benches' fast slew. Every receiving cell sits on its pin with its other inputs at the levels of its pin capacitance bench, and the aggressor's own driver holds the aggressor at 0 or at 1 with its clock shut. Each cell starts from a resting state, the inner node voltages of a short run of that cell alone that clocks its bit in, so no cell starts from a state that the operating point chose. The step is capped at 10 ps throughout. Windows saved only 7 to 15% of the time points and moved no figure by more than 0.09 ps, so we left them out (wisket runs, 21 December 2026, the probes of the path decks). Every crossing is required, and every measured node must lie within 10% of VDD of its rail as each launch begins and at the stop, and so must the aggressor at its level. The aggressor may leave its level while the victim switches, by 0.12 to 0.56 V on these cases, because that is the coupling at work (design review N13). A run takes 3.6 to 5.6 s on one core, about half of it in the resting states.

The victim driver's Q_N drives nothing in a path, as in top.v, while our tables load Q_N as much as Q. A driver into a lumped load with Q_N open was slower than with Q_N loaded alike, by 17.2 ps rising and 10.2 ps falling on sg13g2_dfrbp_2 into 72.7 fF, and by 6.4 to 6.6 ps rising and 3.0 to 3.6 ps falling on sg13g2_dfrbp_1 and sg13g2_sdfbbp_1 (wisket runs, 21 December 2026, the probes of the path decks). The path figures below hold that difference with the rest (design review N12).

``wisket bench paths`` is the [[bench]] paths of signoff/wisket.toml. It runs the five cases of tests/cases/ci.toml, one for each driver cell, at transistor level with the aggressor held at 0 and at 1, times them under dmp_ceff_elmore on net_pi.spef, and prints paths.delay_error_pct, the worst error of a path delay over the 52 path edges. The spec row path_delay holds it to 10%. ``wisket study paths`` runs every case under all five sessions against both levels and writes build/report/paths.csv, with the error of each calculator at each receiving pin, and wisket results (Whole timed paths) gives its figures.

Setup and hold definition
-------------------------

Our constraints of sg13g2_dfrbp_1 lay 23% from the kit's tables at the median before the searches were refined and 24.6% after, by signoff's reference check of that cell alone (wisket runs, 20 December 2026, the setup and hold definition). ``wisket study definition`` measures how much of that comes from the pass criterion. It searches setup and hold of D, rising and falling, at two points of the constraint grid, one with both slews at 18.6 ps and one with both at 516.36 ps. Each search uses the setup and hold bench above and runs over the whole bracket to 1 ps under one of five criteria. Q may arrive at most 5%, 10% or 20% later than the reference delay, or at most 10 ps later, or at any delay as long as it captures the bit and keeps it. The kit's value at the same point comes from its tt Liberty. The command writes our value, the kit's, the runs and the final interval of every search to build/report/definition.csv.

No single criterion comes near the kit at every point (wisket runs, 20 December 2026, the setup and hold definition). The kit's setup sits on our capture limit at 18.6 ps, 1.5 ps above it with D rising and 4.6 ps with D falling. At 516.36 ps it lies 17 to 24 ps below the capture limit, and since a trial that does not capture fails under every criterion, no pass criterion reaches it there. The kit's hold falls within the range of our pushout criteria. Over the eight values of that study the median of our difference from the kit, relative to the kit's value, is 29% at 10% pushout, 21% at 20%, 22% for capture, 44% at 5% and 49% at 10 ps.

So the criterion explains part of that difference but not all of it. A looser criterion brings our setup closer to the kit's and takes our hold below it, at three of the four hold values at 20% and at all four for capture. The rest of the setup difference at 516.36 ps comes from something that this study does not vary. The study does not show 10% pushout to be wrong for the cell. Its values lie between those of 5% and 20% at every point, and the kit's values follow no one criterion. Our definition stays 10% pushout.
