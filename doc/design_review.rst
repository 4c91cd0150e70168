Design review
=============

Findings R1 to R10 are those of the Design review of the first plan. Cases S1 to S4 come from Cases from a second review of the plan, where they are numbered 1 to 4. C1 comes from the first review of the built chain, D1 to D5 from our own review and runs of the searches and the bench that answer it, F1 to F4, F5 to F9 and F11 to F19 from four draws of single-line faults in our code, each of which no test noticed, F10 from the run of F5 on a copy, T1 from the sign-off command, L1 to L4 from our own review and runs of the latch work, L5 from the repair of the latch hold, P1 to P7 from our own review and runs of the remaining cells, their energy and leakage and the third Yosys design, K1 and K2 from our own review of the kept tables that answer P6, K3 and K4 from the run of sg13g2_sdfbbp_1 of 21 December and the review of the rounds that answer it, W1 to W6 from our own review and probes of the step windows and the smaller CI sample that answer CI's hour on two cores, C5 to C7 from the reviews after three and seven landings, C8 from the review that filed the repair of the trials, E1 to E6 from our own review and runs of that repair, and G1 to G4 from our own review and runs of the refinement that answers C6. C4 comes from the review after three landings, N1 to N8 from our own review and probes of the coupled nets, N9 to N14 from our own runs of the reduced nets and the whole timed paths, and N15 from our own reading of that change. This table keeps each finding with the fix that the design took and what covers it. Where the part is not built yet, the last column names the issue that builds it and the row of signoff/pending that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One (t0, tr, Rd) per Q pin misses sg13g2_dfrbp_1 CLK to Q by 12% at 1 fF and 300 fF, because a ramp behind a resistor forces a slew to delay slope ratio of 2 where the cell shows 1.45.
     - high
     - A Thevenin table indexed by input slew and load, read at the net's effective capacitance.
     - Not built yet (Thevenin driver models of the Q pins). Held open by unbuilt:driver.
   * - R2
     - OpenSTA 3.1.0 gives the same load for any nonzero coupling factor of read_spef, and with -reduce the arnoldi calculator drops the wire.
     - medium
     - One SPEF per coupling factor with the scaled coupling grounded, read with the defaults and never -reduce. The three files of each case are written.
     - ``wisket check nets`` (OpenSTA's load on each driver grows by the case's coupling from net_c0.spef to net_c1.spef and to net_c2.spef). The reductions come with Pi and Elmore reductions, held open by unbuilt:reductions. See N2.
   * - R3
     - With the coupling grounded by a fault, prediction and playback agree at about 0 mV and every row passes.
     - high
     - A coupling check whose expectation comes from case.toml and the layer RC, and a locked row that the largest glitch of the CI sample is above 100 mV. The net check is built, and every coupling capacitor of net.sp and net.spef must join the victim to the aggressor, with the coupled length times the coupling per um within 1%.
     - ``wisket check nets`` in ``make test``, tests/test_nets.py (the coupling of a copy moved to ground, doubled in net_c2.spef, or grounded on the wrong node, each failing naming the file), and the [[fault]] coupling_grounded, which signoff catches. The glitch row comes with the crosstalk benches and is held open by unbuilt:crosstalk.
   * - R4
     - The kit's RC sources disagree by up to four times on Metal2 coupling, and the tech LEF's RPERSQ is the high R figure.
     - medium
     - Resistance and capacitance of each corner from one Magic style, with Magic's fringe shielding, checked within 10% against a Magic extraction of a two-wire layout. The other sources are read for the record (N4).
     - tests/test_layers.py (Magic extracts Metal2 and Metal3 at minimum and double spacing at the three corners within 10% of the layer RC, and the coupling and ground of Metal2 against a hand calculation), and ``wisket study layers`` at 5e084f6 in wisket runs (Undated runs, wisket study layers at 5e084f6), all six layers within 6.92%.
   * - R5
     - dfflibmap never maps sg13g2_sdfbbp_1 or sg13g2_dfrbp_2, a scan chain leaves $_MUX_ cells, and abc stops on a library with no combinational cell.
     - medium
     - dfflibmap alone on logic-free designs, no $_ cell left in stat, and a third design that instantiates the two cells. The shift register and the latch pipeline are built. Yosys 0.69 maps a low-enable latch without reset onto sg13g2_dlhq_1 behind a $_NOT_, so the low stages of the pipeline carry their reset and map onto sg13g2_dllrq_1.
     - tests/test_synthesis.py (both designs on our Liberty files, a set flop that leaves a $_NOT_ and fails, garbled stat output, a missing Liberty or tool) and ``wisket map`` in ``make test`` on the fresh CI sample and the committed library. The third design, synth/direct_instances.v, links against the committed library in ``make test`` and against tests/cases/direct.lib in tests/test_synthesis.py.
   * - R6
     - A setup trial with too short a margin never reaches 50% at Q, and voiding every point with an error voided every search.
     - high
     - Outcomes are read from the waveforms by measure.py. No crossing is a failed trial in a search, and only a long end that fails, a short end that passes or an ngspice error voids the point.
     - tests/test_characterize.py (bisection bracket tests and the transistor-level short end of a setup search), tests/test_ngspice.py, and every run of the CI sample.
   * - R7
     - A latch's clock-to-output delay is negative or missing when D arrives mid-transparency, so setup follows the chosen margin.
     - medium
     - Latch setup on the D to Q delay as D nears the closing edge, latch hold as the earliest late change that no longer reaches Q. Recovery and removal of RESET_B on sg13g2_dllrq_1 follow the same two rules on its release.
     - tests/test_latch_benches.py (the reference of a setup search is the transparent D to Q delay of a second run within 1 ps, the setup found with margins of 0.5 ns and 1 ns agrees within 1 ps, and a change of D 5 ps past the hold keeps Q while 5 ps inside moves it), signoff's arcs check of both latches, and the constraint bench of each latch.
   * - R8
     - Constraints alone need about 10,100 runs, near 170 minutes on two cores, against a 54 minute plan.
     - high
     - Budgets counted in runs, a one-cell CI sample under [[rebuilt]], committed libraries for the rest, adaptive steps.
     - The step table in wisket runs (19 December 2026, the characterisation of sg13g2_dfrbp_1), and those of the later characterisations there, each measured on the run it sits under, and CI's own time.
   * - R9
     - A linear holding resistance predicts a 280 mV glitch where the square law gives about 372 mV.
     - high
     - The quiet Q pin as its DC I-V curve, high and low, in a table-controlled current source.
     - Not built yet (Crosstalk). Held open by unbuilt:driver and unbuilt:crosstalk.
   * - R10
     - 1000 um of Metal2 at minimum spacing with three receivers loads a 300 fF driver with 342 fF at high C, and about 556 fF with an opposite aggressor.
     - medium
     - Each case's length capped so that ground capacitance, twice the coupling and the pin loads stay within max_capacitance at high C, for the victim's driver and the aggressor's. The net check fails a case that overloads either.
     - tests/test_nets.py (a case at its length cap passes and 1% past it fails, with the victim and then the aggressor as the limiting driver, against hand figures).
   * - S1
     - D of sg13g2_dfrbp_1 tolerates a full-height 200 ps glitch with CLK low and with CLK high, but the same glitch across the rising edge is captured, and the table would ship it as tolerated. SCD and SCE share the case.
     - high
     - For D, SCD and SCE the glitch is swept across the capturing clock edge, and the worst position is also the one run directly.
     - The case holds on the extracted cell at tt. 200 ps of D high that ends at the rising edge is stored, while the same glitch ending 200 ps earlier is not (tests/test_characterize.py). The tolerance table itself is not built yet (Glitch tolerance), and the rule stands in the reason of unbuilt:tolerance.
   * - S2
     - Fitting t0, tr and Rd to one delay and one slew leaves Rd free: a bare 100 ps ramp and a step behind 433 ohm both fit 100 fF with a 60 ps slew, and differ on a coupled net.
     - high
     - A third measured condition at each grid point, the response into a fixed RC load that no playback net uses, pins down Rd.
     - Not built yet (Thevenin driver models). The rule stands in the reason of unbuilt:driver.
   * - S3
     - The plan let a class of arcs that missed take a bound up to twice the stated one, with a measured reason.
     - medium
     - No bound is widened. An arc, cell or corner whose model misses stays out of the written library and stands on the pending list with its measured error. The characteriser leaves out any delay grid that still misses between points after refinement.
     - tests/test_characterize.py (a grid that still misses is reported) and the grid step of every characterisation run.
   * - S4
     - When an opposite aggressor pushes the victim back across 50% after its first crossing, the first crossing shows no slow-down near the worst skew, in prediction and playback alike.
     - medium
     - A slow-down is read at the last 50% crossing in both, and the largest slow-downs are compared rather than values at one skew.
     - measure.last_crossing_delay and tests/test_measure.py (a waveform that crosses three times). The comparison itself is not built yet (Crosstalk), held open by unbuilt:crosstalk.
   * - C1
     - Constraints had no own bound, and their searches ended 9.3 ps wide at the slowest slews, coarser than the 2 ps floor of the bound. Between points the 4 by 4 tables missed direct searches by up to 2.9 times the bound, worst on hold of D falling in the first interval.
     - high
     - Every search of a grid point ends within 0.5 ps, at a fixed 5 ps step. Constraint and pulse width tables gain index points where a direct search between their points misses by more than half the bound, now off the middle of each cell (C6), and a table that still misses is left out and listed. The constraint bench holds every table to whole-bracket searches to 0.5 ps at points between the grid, under the spec row constraint_between.
     - tests/test_search.py (final interval on a synthetic edge at both resolutions), tests/test_grid.py (search grids and pulse lines refined and reported), tests/test_constraint_bench.py, and the bench in every ``signoff run``.
   * - D1
     - A search that starts from a neighbour's guess can land on another pass and fail edge than a search of the whole bracket, where the outcome is not monotonic in the margin.
     - medium
     - The first point of each table searches the whole bracket, and the bench's searches always do, so a table whose guessed searches went astray misses the bench between its points.
     - tests/test_constraints.py (a guessed and a whole-bracket setup search agree within 0.5 ps on the extracted cell), and the constraint bench.
   * - D2
     - With a narrow bracket around a guess, a reference delay taken at the bracket's own long end would already be pushed out, and the 10% criterion would follow the guess.
     - high
     - The reference is always a run at the long end of the whole bracket, before the guessed bracket is searched.
     - tests/test_constraints.py (the same agreement test), and the constraint bench.
   * - D3
     - A bench that checks the points where the characteriser refined its tables would pass by construction.
     - medium
     - The characteriser checks each cell a quarter and three quarters of the way across each axis, and along its edges at the same shares, and each pulse width interval at its quarters and middle. The bench runs at a third and two thirds of a cell, in the first, a middle and the last cell of each table, points that no characterisation run saw. A check at thirds, as first proposed for C6, would have sat on the bench's points.
     - tests/test_grid.py (bench points lie off the grid in both axes, off every cell centre and off every share that the refinement checks).
   * - D4
     - With a clock ramp slower than about 2.9 ns, the search for the capturing edge's 50% point started before the edge that stored the first bit, so setup and hold took their delays, and the 10% allowance, from that earlier edge. The allowance grew from about 45 ps to 356 ps, and the committed setup and hold at the 2.507 ns clock slew were optimistic. The refinement of the setup table showed it as a step of about 20 ps running diagonally across the table.
     - high
     - The capturing edge is looked for from the start of its own ramp.
     - tests/test_constraints.py (the capturing edge is timed at four clock slews up to 2.507 ns, for setup and for hold).
   * - F1
     - Session.command with ``and`` in place of ``or`` between a nonzero status and an error line passed every test.
     - medium
     - Tests of a command that prints an error and returns 0, and of one that returns nonzero and prints nothing.
     - tests/test_ngspice.py
   * - F2
     - SLEW_INDEX with 0.3294 doubled, no longer rising, passed every test.
     - medium
     - The index grids are held to the kit's delay and constraint templates and must rise.
     - tests/test_kit.py
   * - F3
     - A one-axis table divided by its scale in place of multiplied passed every test.
     - medium
     - Both kinds of table are checked in ns from values in seconds.
     - tests/test_tables.py
   * - F4
     - Recovery and removal of RESET_B taken on its falling edge passed every test.
     - medium
     - The edge follows the cell's release edge, the bench refuses any other, and the steps are checked to write rise constraints for RESET_B.
     - tests/test_constraints.py and tests/test_characterize.py
   * - F5
     - The energy window of an input edge starting 50 ps after the ramp begins, in place of 50 ps before, passed every test.
     - medium
     - A synthetic run puts 2 fC from VDD in the first 40 ps of a pin's ramp over a steady leakage, and the input energy must be VDD times that charge to 0.1%.
     - tests/test_benches.py (input energy takes the supply from before the ramp), and tests/test_faults.py, which applies the change to a copy and sees that test fail.
   * - F6
     - A clear or preset arc that timed the output which is not held as falling, when it rises, passed every test, since no test ran a clear or preset arc on the transistor cell.
     - medium
     - The RESET_B clear arc of sg13g2_dfrbp_1 runs on the transistor cell, Q falling and Q_N rising, and each delay and slew must equal the 50%, 20% and 80% crossings of the same run, found by a separate interpolation, to 0.05 ps.
     - tests/test_benches.py (clear arcs against the crossings of the same run), and tests/test_faults.py, which applies the change to a copy and sees that test fail.
   * - F7
     - A removal trial that divided VDD by the forced bit, in place of multiplying, passed every test. The change raises ZeroDivisionError on RESET_B, which forces 0, and no test ran a removal trial through the trial function.
     - medium
     - Removal trials of RESET_B on sg13g2_dfrbp_1 on both sides of its edge, one span late, which holds Q cleared and passes, and one span early, which fails.
     - tests/test_constraints.py (a removal trial holds Q cleared when RESET_B lets go late and fails early), and tests/test_faults.py, which applies the change to a copy and sees that test fail.
   * - F8
     - The store pulse of the latch pin capacitance bench moved 0.4 ns earlier, to before time 0, passed every test, since no test ran that bench on the transistor cell.
     - medium
     - The bench runs on sg13g2_dlhq_1 for GATE and D, and both edges must lie within 5% of the capacitance from the small-signal admittance at 1 MHz, averaged over the swing with the gate shut and D low.
     - tests/test_pin_capacitance.py (latch pin capacitance against the small-signal admittance), and tests/test_faults.py, which applies the change to a copy and sees that test fail.
   * - F9
     - A header that wrote output_threshold_pct_fall twice and output_threshold_pct_rise never passed every test.
     - medium
     - The header of every corner, and that of lib/wisket_tt.lib, must hold the six units, the eight thresholds and the three nominal conditions of the kit's Liberty of the same corner, each once, by name and value.
     - tests/test_liberty.py (every unit and threshold of the header is the kit's), and tests/test_faults.py, which applies the change to a copy and sees that test fail.
   * - F10
     - pytest.approx keeps an absolute tolerance of 1e-12 unless told otherwise, which is larger than any value in farads or joules. The test of F5 passed on its copy at first for that reason, and so did three comparisons that were there already. The clock energy against its supply integral (within 3%), each pin capacitance against its admittance (within 5%) and the energy of a clock edge into 300 fF (within 2%) held nothing. Comparisons of times in seconds and of leakage in watts had the same 1e-12 where they asked for a part in a million or less.
     - high
     - Every approx on a value in seconds, farads, joules or watts now names its absolute tolerance, abs=0 where the test means a relative one. All of them pass at that tolerance, and the F5 copy now fails.
     - tests/test_benches.py, tests/test_pin_capacitance.py, tests/test_power.py, tests/test_ngspice.py, tests/test_constraints.py, tests/test_grid.py and tests/test_steps.py
   * - F11
     - The preset arc of sg13g2_sdfbbp_1 running the clear arc instead passed every test, since no test ran a preset arc.
     - medium
     - None to the bench, whose preset arc was right. The preset arc is now held to a run of our own that stores 0 with RESET_B high throughout and then drops SET_B. Q must rise and Q_N fall, and each delay and slew must equal the crossings of that run to 0.5 ps. They agree to 0.03 ps.
     - tests/test_benches.py (the preset arc against a run that asserts SET_B), and tests/test_faults.py with preset_as_clear.patch.
   * - F12
     - A latch's inputs idling with the latch open in passive_state passed every test. The state only fed the when of each input's internal_power, while the bench kept its own shut gate, so the library would have said the energy of D was taken with the latch open. D's energy with the latch open is about four times that with it shut.
     - medium
     - The latch pin capacitance bench now takes the levels of the other inputs and the stored bit from passive_state, so the bench and the when cannot part. Q must also stay within 10% of VDD of the stored bit from the first swing to the stop, where it was looked at only at the stop, which an open latch passes once D has fallen back. No written table changed, since every capacitance and energy of both latches at all seven slews came out the same.
     - tests/test_latch_benches.py (the when of D names the latch shut on both latches, and the D bench matches a swing with the latch shut to 1% on all four figures and not one with it open), and tests/test_faults.py with latch_idle_open.patch, whose copy voids on the new Q check.
   * - F13
     - The latch clear arc checking that Q is high at the end of the clear's ramp, in place of its start, passed every test, since the tests ran fast clears only, where Q is still high at the ramp's end.
     - medium
     - None to the bench, which checked at the right time. At the slowest slew Q is down 0.34 ns after the clear's 50% point, well before its 4.2 ns ramp ends, so the late check voids that point.
     - tests/test_latch_benches.py (a clear whose Q is low when the ramp starts and is set half way down it voids, and a 2.507 ns clear of sg13g2_dllrq_1 in each side state is timed from the crossings of the same run to 0.05 ps), and tests/test_faults.py with latch_clear_checked_late.patch.
   * - F14
     - The fourth load of LOAD_INDEX_STRONG doubled to 0.2592 pF, out of order and off the kit's steps, passed every test, since only the plain load index was held to the kit.
     - medium
     - The load index of each of the five cells must equal the index_2 of every delay and transition table of that cell in the kit's Liberty, and must rise.
     - tests/test_kit.py (each cell loads on the steps of its kit tables), and tests/test_faults.py with strong_load_doubled.patch.
   * - F15
     - The stability study reporting its smallest move as the largest, max swapped for min, passed every test.
     - low
     - The pick is a function of its own, which refuses an empty list.
     - tests/test_stability.py (the largest move in either order and whichever its sign), and tests/test_faults.py with stability_smallest_move.patch.
   * - F16
     - A trial record that counts as run again with fine steps unless told otherwise passed every test. Every record the study makes says so explicitly, so only a record built elsewhere would have been miscounted.
     - low
     - The count of runs that ran again is a function of its own, tested on records built with and without the flag.
     - tests/test_trials.py (a trial counts as run again only when its record says so), and tests/test_faults.py with trial_rerun_by_default.patch.
   * - F17
     - The energy window of a latch's opening edge running on to the end of the closing ramp passed every test. Q rise_power of the gate arc grows 1.40 times at a 1.263 ns slew on sg13g2_dlhq_1 and turns negative at 18.6 ps.
     - medium
     - None to the bench, whose window ends where the closing ramp starts. The gate arc's rising energy is now held to a run of our own in which the gate opens and never shuts again.
     - tests/test_latch_benches.py (the energy of an opening edge ends before the gate shuts, within 2% at 18.6 ps and 1.263 ns, where the two runs differ by 1.4% and 0.1%), and tests/test_faults.py with gate_energy_into_closing.patch.
   * - F18
     - A search trial whose output crossed 50% but stayed more than 10% of VDD off its rail at the stop passing, with no delay, passed every test. A reference run like that would drop the pushout of its whole search.
     - high
     - None to the trial, which failed such a run. Outputs that stall at 80% and 89% of VDD, rising and falling, must fail, and one that stalls at 91% must pass with the delay of its 50% crossing.
     - tests/test_constraints.py (an output that crosses half and stalls off its rail fails as a trial), and tests/test_faults.py with stalled_output_captures.patch.
   * - F19
     - The trial study's fixed hold of D falling at 2.5074 ns doubled to -568.2 ps passed every test, since nothing held the 12 fixed edges to the library.
     - low
     - Each of the 12 fixed edges must lie within the study's 4 ps margin of lib/wisket_tt.lib with pin and clock at the same slew. They lie within 0.3 ps.
     - tests/test_trials.py (each fixed edge lies within the margin of the committed library), and tests/test_faults.py with trial_hold_edge_doubled.patch.
   * - D5
     - The first constraint bench found the CLK low pulse width 10.8 ps under its table a third of the way into the first interval, 1.16 of the bound, where the middle of that interval had passed the characteriser's check at under half the bound.
     - high
     - Pulse width lines are checked a quarter, a half and three quarters across every interval.
     - tests/test_grid.py (a bend that the middle of an interval hides is refined), and the constraint bench.
   * - T1
     - Once the configuration holds a spec row, signoff's liberty check notes a corner with no lib instead of failing it, and fails the pending rows wisket:liberty:ss/present and ff/present as rows under which nothing fails.
     - medium
     - The ss and ff corners stand open as unbuilt:corner_ss and unbuilt:corner_ff with reasons that start with tool:, and ``wisket pending`` fails while a corner of the specification has no lib and no such row.
     - tests/test_pending.py, and the open items step of CI.
   * - L1
     - The architecture names only RESET_B to Q (clear) on sg13g2_dllrq_1. A release of RESET_B while the latch is open with D high raises Q, and a library without that arc hides the path from the release to Q from a timer.
     - medium
     - A delay grid of RESET_B rising to Q with the latch open and D high, written as the kit writes it, timing type preset and positive_unate.
     - tests/test_latch_characterize.py, and signoff's arcs check of the written table.
   * - L2
     - The one spec row constraint_between holds the bench of sg13g2_dfrbp_1 alone, so the latch tables had no gate between their points.
     - high
     - A bench for each latch and the rows constraint_between_sg13g2_dlhq_1 and constraint_between_sg13g2_dllrq_1, both accuracy gates that ``wisket pending`` refuses on the list.
     - tests/test_constraint_bench.py (latch points take the latch searches), tests/test_pending.py, and the two benches in every ``signoff run``.
   * - L3
     - dfflibmap in Yosys 0.69 stops on the multi-bit $dff, $adff and $dlatch cells that proc makes, even one bit wide.
     - low
     - synth/map.tcl runs simplemap before dfflibmap.
     - tests/test_synthesis.py (both designs map onto our Liberty files).
   * - L4
     - signoff's arcs check of a first latch library found GATE to Q rising at a 2.507 ns opening edge into 1 fF at 3,703 ps on sg13g2_dlhq_1 and 3,757 ps on sg13g2_dllrq_1, where ngspice gives 472 ps and 529 ps. The delay was looked for from a full ramp before the opening edge, which reached back to the gate pulse that stores 0.
     - high
     - Every latch delay is looked for from the start of its own input ramp.
     - tests/test_latch_benches.py (a 2.507 ns opening into 1 fF of both latches lies between 0.35 and 0.7 ns), and signoff's arcs check.
   * - L5
     - Latch trials started from the DC operating point, which leaves floating feedback nodes where no capture does. The hold of D falling on sg13g2_dlhq_1 read 7.9 ps short.
     - high
     - The greatest edge over three starts.
     - tests/test_captured_latch.py, tests/test_latch_starts.py
   * - P1
     - The energy of a capture into 300 fF came out as -204 fJ with the window ending 2 ns after the clock, and 16 fJ at 4 ns, against 26 fJ once the load has settled. The load's whole C*VDD**2 was taken off while part of its charge had not yet come, and the current still flowing into it was read as leakage.
     - high
     - Each event takes off the current into a rising load as it flows (C dV/dt of that output), so the charge that is still to come counts on neither side, and the current left at the end of the window is the cell's own.
     - tests/test_benches.py (the clock energy into 300 fF against a supply integral of the same run, within 3%, where the load's C*V**2 is 432 fJ), tests/test_power.py, and a check of the same point with the window 2 ns and 6 ns longer, which moved it by under 0.4%. The comparison of the bench's value with the integral held nothing until F10.
   * - P2
     - signoff's energy check of a probe library found D of sg13g2_sdfbbp_1 at 25.5 fJ against 0.9 to 15 fJ, because a group without a when was held to the states that signoff drew, none of which had the master open to D.
     - medium
     - Every input's internal_power carries the when of the state that its bench swings it in, with the stored bit. signoff then simulates that state and gave 25.5 fJ.
     - signoff's arcs check, the probe library of the five cells.
   * - P3
     - Some inner nodes of sg13g2_dfrbp_1, sg13g2_dlhq_1 and sg13g2_dllrq_1 are driven by leakage alone and drift for about 100 us after the last edge. A 10 ns hold read the stored 1 and the clear states of sg13g2_dfrbp_1 at 2 to 5 times their settled leakage.
     - medium
     - Each leakage state is held 200 us with 100 ns steps, and the mean current of the two halves of the last 100 us must agree within 1%.
     - tests/test_power.py (a settling gap of 0.98% passes and 1.02% voids, in both directions).
   * - P4
     - A design of direct instances with a port left off an instance, or tied to x or z, linked cleanly, since neither hierarchy -check nor check -assert looks at unconnected inputs.
     - medium
     - Yosys writes the linked netlist as JSON, and every instance must connect every pin that the Liberty gives its cell.
     - tests/test_synthesis.py (D left off, D empty, D at x or z, SCD left off, a JSON missing or garbled).
   * - P5
     - SCE moves the stored bit only while D and SCD differ, so a search in one scan state gives the edge for one stored level alone.
     - medium
     - SCE is searched with D at 0 and SCD at 1 and the other way round, and the table takes the greater value.
     - tests/test_constraints.py (the greater of two stubbed searches in both orders, and a trial 30% short failing in one scan state).
   * - P6
     - The full characterisation of sg13g2_sdfbbp_1 voided after 161 minutes, when ngspice stopped one trial of the RESET_B low pulse width at a 1.263 ns slew with CLK high, a width of 0.35732958984375 ns, with a time step too small at its stop time, 9.813 ns. The run kept no table until the cell ended, and all of the cell's work was lost. The record that the same trial ran through in a fresh session did not hold. Run alone in a fresh session with the search's own width it voids the same way, and it runs through with the width that the message printed to six digits. The cause is not the session's history. ngspice cannot converge on a step shorter than about 4e-19 s, and it takes one where a quiet march at the cap lands that close short of a corner or the stop. With round caps and round input times a whole number of steps lay between the last corner and the stop, and the march landed 1.6e-19 s short of the stop, which we sent rounded to 9 digits. Sending every number in full left the march 1.4e-20 s short at the slowest points of the constraint benches, and a corner placed just before the stop moved the landing onto that corner, and CI voided on both.
     - high
     - ``decks.step_cap``: ngspice steps at most the nominal step times one plus a golden thousandth, so no whole or simple fraction of steps lies between round times. Every number goes to ngspice with 17 digits. Each finished table is kept under a key of its netlist, corner, first index points, refinement and code, so a void costs one table, and the cell's other tables go on after a void and are kept before the cell stops with its message.
     - tests/test_history.py. On a copy of the package with tests/faults/stop_rounded.patch, the voided trial voids alone in a fresh session and at the end of its replayed search, and on a copy with tests/faults/round_cap.patch the short end of the slowest setup search of the sg13g2_dfrbp_1 bench voids. On the product both run through as failed trials. A fixed list of 49 trials over five benches, three cells and six slews, the replayed search among them, runs in one session and each in a fresh one, with every delay and slew within 0.1 ps and every outcome the same. tests/test_ngspice.py (a quiet stretch steps at the cap off the round step). tests/test_kept.py (resume after a void at the last table, a changed netlist, index or code, a kept file missing, garbled or short of its points). The CI sample, the four constraint benches, and the run of sg13g2_sdfbbp_1 with the fix in wisket runs (20 December 2026, sg13g2_sdfbbp_1 with the fix of the last step).
   * - P7
     - sg13g2_sdfbbp_1 enters the Liberty with its delays, pulse widths, energy, leakage and pin capacitances while its 16 setup, hold, recovery and removal tables are still being refined. A flip-flop without them lets STA time a path into D, SCD, SCE, RESET_B or SET_B with no check at all, which reads as a path with room to spare.
     - high
     - Each of the 16 tables stands in signoff/pending under its own left_out row, which says that STA makes no such check, and the README says the same. The constraint bench of the cell fails on a table that is missing and not listed, and its spec row holds the four pulse widths until the tables come. Each table enters once its refinement holds between its points.
     - tests/test_constraint_bench.py (a table missing from the Liberty and not listed fails, and listed it is passed over). signoff's arcs check on the library with the cell in, in wisket runs (21 December 2026, sg13g2_sdfbbp_1 in the Liberty at a86fc1a, and 21 December 2026, CI at 8bc8521).
   * - K1
     - A kept table read back under a key that misses one of its inputs would carry an old netlist, index or code into the Liberty without a run.
     - high
     - The key holds the digest of the netlist's content, the corner, the index the table starts from, whether it is refined, and one digest of every source file and deck template of the package. Any edit of the code runs every table again.
     - tests/test_kept.py (a changed netlist and other code run every table again, changed index points run that table alone, a table copied under another name is not taken).
   * - K2
     - A run stopped while it writes a kept table, or a file spoiled later, would leave part of a table that the next run reads as finished.
     - medium
     - Each file is written beside its final name and renamed into place. A file that does not parse, has no state, or lacks a point of its own index runs again and says so.
     - tests/test_kept.py (a file missing, cut short, of another shape, without its state, or short of one grid point).
   * - K3
     - A table was kept only once finished. The run of sg13g2_sdfbbp_1 of 21 December refined its 16 two-dimensional constraint tables side by side for over three hours without finishing one, so a run stopped then, or the end of a session, loses all of them.
     - high
     - A refined table is kept after each round under the same key as the finished one, and a run started again goes on from its last round. The round holds everything that refinement goes on from, the checks that held and the cells still failing in the order refinement met them among it, so the resumed table makes the same points, values and misses as one run straight through. The finished file replaces the round file.
     - tests/test_grid.py (a delay grid, a search grid and a pulse width line resumed after every round end as one run straight through, with only the later rounds' jobs). tests/test_kept.py (a table resumed through the store leaves no round file and counts its runs once, a round under other code or another start is not taken, five garbled round files are passed over and said so).
   * - K4
     - Reading back a kept grid set its index and values before it read its runs, widest interval or known index, so a record garbled late left the grid half overwritten and the run went on from those values.
     - medium
     - restore reads and converts every field first and changes the grid only when all have read.
     - tests/test_grid.py (a search grid, a delay grid and a pulse width line each keep their state when a late field of the record is garbled). The same test fails on the code before the fix.
   * - W1
     - With any step callback registered in libngspice, ngspice cuts a step proposed past the final time to 1.1 delmin short of it and cannot converge on that sliver, so every run of our first probe voided at its stop time.
     - high
     - After each step the callback ends a step that would pass the stop 50 units in the last place short of it, which ngspice counts as the end of the run. Only ``Session.transient`` runs a transient, since the callback needs the stop, and a bare ``tran`` command is refused.
     - Every test and run that simulates. tests/test_ngspice.py (a bare tran is refused). tests/test_history.py, whose copies of the code before the P6 fix also leave out the callback, as that code had none.
   * - W2
     - Steps of 50 or 100 ps throughout a run moved search edges and CLK to Q delays by up to 1 ps at the 2.507 ns slew, against fine steps, in a probe of 20 December 2026.
     - medium
     - Fine steps inside a window around each input edge, from 20 ps before 20% of VDD to a reach after 80%, and up to 100 ps outside.
     - tests/test_steps.py (windows hold every 50% crossing and the output that answers, fine steps inside and coarse ones outside on a transistor-level run). tests/test_stability.py (18 fixed grid points of sg13g2_dfrbp_1 under both policies, and the limits of the comparison in either order). ``wisket study steps`` on the four constraint benches, in wisket runs (20 December 2026, the study of the step policies at 03806fd).
   * - W3
     - An output that switches after its window closes, as Q did from 1.302 to 1.327 ns in a removal trial of SET_B on sg13g2_sdfbbp_1 30% short of its value while its window, with the reach of 0.41 ns that we tried first, closed at 1.306 ns, would be measured on coarse steps.
     - high
     - Each output's stretches away from both rails are read from its wave after the run and must each lie inside one window. A run with one outside is void, and the point runs again at the fine step throughout. We did not let the point void, since a search would lose its whole table to one slow trial near its edge.
     - tests/test_steps.py (an edge just past the end of its window, one in a gap between windows, a jump over the band between two samples, a glitch past 10%, garbled samples, and a transistor-level run whose reach is shorter than its clock to Q delay runs again with fine steps). tests/test_constraints.py (the removal of SET_B on sg13g2_sdfbbp_1).
   * - W4
     - A reach of 0.2 to 0.4 ns for every run moved CLK to Q into 300 fF by 0.9 to 1.9 ps in the same probe, because that output edge outlasts the reach.
     - medium
     - A delay run's reach is the settle time of its load, 0.4 ns and 10 ps per fF, and only search trials, whose loads are 1 fF, take 0.25 ns.
     - tests/test_stability.py (CLK arcs of sg13g2_dfrbp_1 at 300 fF and the RESET_B arcs at 39 fF and 300 fF, each delay and slew within 0.5 ps or 0.5%).
   * - W5
     - A CI sample that names a table its cell lacks, or a sample Liberty written from a full result that holds tables a sample run does not fill, would fail the rebuilt check or build the wrong sample.
     - low
     - The sample is a fixed list of tables in wisket/cells/sample.py, checked against the cell before any run, and every writer cuts a full result down to the same list.
     - tests/test_sample.py (a table the cell lacks fails before any run, a garbled or empty list fails, the cut keeps exactly the listed tables, a full run and a sample run write the same sample Liberty).
   * - W6
     - A delay grid over side states takes the state with the slowest delay, and that state's slew and energy with it. On the RESET_B clear arc of sg13g2_dllrq_1 at 252 ps into 1 fF three states lie within 0.03 ps in delay, while their slews differ by 1.3 ps and their energies by 7 fJ, so the rewrite under the step windows moved the fall_transition from 25.15 to 23.94 ps and the fall_power from 16.5 to 9.4 fJ. On sg13g2_sdfbbp_1 the same tie costs the SET_B arcs. At a 2.24 ns SET_B slew into 7.65 fF the four states of CLK and D give Q_N falling within 0.4 ps of each other, while the fall slew of Q_N is 104.8 ps with CLK low and 88.5 ps with CLK high. The slowest state flips between neighbouring points, so the slew table jumps, and the run of 21 December refined that grid to 13 by 13 points and still left Q_N at 2.88 of the bound and Q at 1.32.
     - high
     - Each entry of a table over side states is the worst over the states on its own, the largest delay, slew and energy, as the usual library practice has it. The largest of smooth curves is itself continuous, so a tie in delay no longer moves the slew. A probe showed that signoff takes a slew anywhere between the side states' own slews. With the fall_transition of the RESET_B clear arc of sg13g2_dllrq_1 at 1.263 ns into 12.2 fF moved from 84.25 to 77 ps, inside the states' 75.46 to 84.27 ps and 8.6% under the largest, its arcs check still passed. The delay is the slowest state's, as signoff asks. An arc for each level of CLK was not needed. The rule changed for all five cells at once, and the four cells already in the Liberty were filled again under it.
     - tests/test_characterize.py (each entry takes its own worst, the slew of one output from the state with the shorter delay, in either order, side states that measured different tables fail, and two states that swap the slowest delay at every point give a smooth slew). The tie on sg13g2_sdfbbp_1 comes from a probe that ran each state at four points where the grid missed, and the fill of the four other cells under the new rule, with what it moved, is in wisket runs (21 December 2026, the fill of four cells under the worst over side states), and the SET_B grid of sg13g2_sdfbbp_1 that now holds in wisket runs (21 December 2026, sg13g2_sdfbbp_1 under the worst over side states).
   * - C4
     - The package was flat, 22 modules side by side, so which step a file served was not visible, and benches.py and power.py imported each other.
     - medium
     - Folders by domain: the ngspice session, pool, decks, stimulus, steps and measurements in wisket/spice/, the characterisation of the cells in wisket/cells/, the nets in wisket/nets/. The move changed nothing else. benches.py still imports power.py inside the function that needs it.
     - The whole test suite: 491 passed in the last CI before the move, at 5ac7e89, and 491 passed on the moved package before its import lines were put in order for 4516912. The CI runs of the later commits cover it since.
   * - N1
     - OpenSTA 3.1.0 reads without a word a SPEF whose ``*D_NET`` total is wrong, whose ``*CONN`` leaves a pin out, whose coupling capacitor stands in one net only, which it then drops from the other net (an aggressor went from 64 to 40 fF of wire in a probe), or whose ``*C_UNIT`` is PF.
     - medium
     - Our SPEF reader refuses each of these, every coupling is written in both nets, and the check has OpenSTA read every file and fails on any warning.
     - tests/test_spef.py (each garbled form fails with its message), and ``wisket check nets``.
   * - N2
     - With -keep_capacitive_coupling, OpenSTA 3.1.0 scales the coupling by -coupling_reduction_factor linearly, 62 fF of wire at 0.5 and 98 fF at 2 where 74 fF is the factor 1, so R2 holds for the default reading only.
     - low
     - None needed here. We write the grounded files and read them with the defaults, as R2 fixes.
     - A probe of OpenSTA outside the repository. The reductions issue reads the files.
   * - N3
     - Magic keeps the sidewall offset in steps of 0.01 um, so its extraction lies up to 6.92% under the coupling that the tech file's coefficient and offset give (Metal3 at ff, offset -0.051 um taken as -0.04 um).
     - low
     - We take the offset as the kit writes it, and hold Magic's extraction within the 10% of R4.
     - tests/test_layers.py and ``wisket study layers``.
   * - N4
     - Magic's nominal coupling on Metal2 at minimum spacing, 231.5 aF/um, is about twice the IHP OpenRCX patterns' 117.6 aF/um and a two-dimensional field solve of the ITF stack, about 125 aF/um in a probe outside the repository. The OpenRCX magic rules give 459.9 aF/um, which OpenRCX applies to each neighbour.
     - medium
     - None in the nets. The architecture takes one consistent source for R, ground and coupling (R4), and that is Magic's. The spread is recorded, and a coupling that is high by this much makes the study's glitches and delta delays larger than a flow with the IHP patterns would see.
     - ``wisket study layers`` at 5e084f6 in wisket runs (Undated runs, wisket study layers at 5e084f6), and tests/test_sources.py (each source's Metal2 figure against its own row or a hand calculation).
   * - N5
     - Area plus both perimeters overstates the ground capacitance of a wire beside its neighbour by 51% to 92%, because Magic keeps only 5% to 12% of the facing edge's fringe at minimum spacing on the thin metals.
     - high
     - The layer RC takes Magic's shielding of the facing fringe, 2/pi atan(0.02 Ca s), and no neighbour past its 8 um side halo.
     - tests/test_layers.py (Magic's ground capacitance within 10%, at the halo and just inside it).
   * - N6
     - A first draft of the net check found the path to each receiver by the first walk that reached it, accepted a coupling capacitor listed twice in one net, and compared the grounded files by their totals only. A resistor closing a loop beside the first 200 um, a coupling moved from the aggressor's list to the victim's, and grounded coupling moved to the next node all passed.
     - medium
     - Each net must be a tree, each coupling must stand once in each of its two nets, and each node of a grounded file must carry what net.spef gives it with its coupling grounded at the factor.
     - tests/test_nets.py and tests/test_spef.py, with a node just within and past its limit.
   * - N7
     - signoff plants a fault in a copy of the project and its build, but the venv's ``wisket`` script imports the package of its editable install, ours, so a fault command through it would run unpatched code and pass.
     - medium
     - The fault entries run ``build/venv/bin/python -m wisket`` from the copy's root, which imports the copy's package first.
     - signoff's faults check, where both faults fail the net check in the copy and the same commands pass on ours.
   * - N8
     - pytest.approx adds an absolute tolerance of 1e-12 even when a relative one is given, so a comparison of farads per um passes whatever the value. The first draft of tests/test_layers.py compared that way.
     - medium
     - The new tests compare with an absolute tolerance of zero.
     - A doubled coupling per um in a scratch copy of layers.py, on which 14 of the 25 tests of tests/test_layers.py fail.
   * - N9
     - OpenSTA 3.1.0 keeps the pi and Elmore delays of an ``*R_NET`` for the rising edge at max only. The falling edge and the min analysis find no pi and time the driver into its pins alone, with no wire delay. On metal2_min_far the victim's falling path under dmp_ceff_elmore came out at 209 ps on the reduced net against 430 ps on net_c1.spef.
     - high
     - net_pi.spef writes each line as a small ``*D_NET`` that OpenSTA reduces to our pi and Elmore delays on each edge at min and max, so read_spef alone gives them and no script sets one.
     - The paths bench and the net check, which fail on an edge or bound without a pi or an Elmore delay to each load, and tests/test_sta_paths.py (an ``*R_NET`` fails, and net_pi.spef adds its Elmore delay on both edges)
   * - N10
     - An ideal clock reaches its pins with no slew, whatever set_input_transition gives the port, so OpenSTA timed every launching arc at a clock slew of 0. The launching arc of metal2_min_whole came out 40.6 ps faster than our table at 0.0966 ns.
     - medium
     - top.sdc propagates its clocks, and sta/paths.tcl fails on a case whose clk is ideal.
     - tests/test_sta_paths.py (lumped_cap on two cases against the driver's table at the total load, interpolated in the test, within 0.1 ps), and tests/test_nets.py (the committed cases written again byte for byte)
   * - N11
     - With the coupling grounded once, which is OpenSTA's own reduction of net_c1.spef and our first net_pi.spef, the paths bench missed its row. D rising at the first receiver of metal4_min_far came out at 388.05 ps against 345.97 ps at transistor level, 12.3% off. The aggressor's sg13g2_sdfbbp_1 holds its line through about 1.1 kohm, and the line follows the victim part of the way. With the coupling tied to ground in the transistor-level deck the same path took 403.89 ps.
     - high
     - net_pi.spef reduces each line with the other line in place, held at its driver through the resistance of a quiet Q pin, measured by ``wisket quiet`` into models/quiet_tt.json. The pi then puts part of the coupling behind its resistance. The paths bench came to 5.80% over both levels of the aggressor, and the study to 9.02% at worst and 1.98% at the median.
     - The paths bench and the spec row path_delay, tests/test_reduce.py (a victim coupled to a held node against a hand reduction, and the written pi against the held reduction of its case), and tests/test_quiet.py
   * - N12
     - Our tables load Q_N as much as Q, as the kit's do, while Q_N drives nothing in a path. Into the same lumped load a driver with Q_N open was slower by 17.2 ps rising and 10.2 ps falling on sg13g2_dfrbp_2 into 72.7 fF, and by 3.0 to 6.6 ps on sg13g2_dfrbp_1 and sg13g2_sdfbbp_1, in a probe of 21 December.
     - medium
     - None yet. The path figures hold the difference with the rest, and the tables stay as characterised. It stands in signoff/pending as unmet:other_output_load until a table can say which load its other output carries.
     - The paths bench and study, which time every path with Q_N open
   * - N13
     - The first path decks voided a run whenever the quiet aggressor left its level by more than 10% of VDD, and so voided 17 of the 24 cases with the aggressor held low and 23 held high. The aggressor glitched by 0.12 to 0.56 V while the victim switched, which is the coupling at work and no fault of the run.
     - medium
     - The aggressor must lie within 10% of VDD of its level as each launch begins and at the stop, so that it never switched, and may move in between.
     - tests/test_playback.py (an aggressor just inside and just past 10% as a launch begins and at the stop, and a glitch of 0.36 V either way while the victim switches, which stands)
   * - N14
     - The resistance that holds a quiet neighbour depends on its level, 1113 ohm held low and 1872 ohm held high on the single-strength cells. A net_pi.spef built for the neighbour held low missed the paths held high by up to 12.6% in the study, against 3.94% held low. Built for each level alone it gave 3.94% and 5.98%, but a timer reads one file and does not know the level.
     - medium
     - The reduced nets hold a neighbour through the mean of its driver's two resistances, and the bench runs every case with the aggressor held at 0 and at 1 and takes the worst. The study gave 4.87% held low and 9.02% held high at worst.
     - The paths bench, and ``wisket study paths`` in wisket results (Whole timed paths)
   * - N15
     - sta/paths.tcl carried its own copy of the quiet reader of sta/net_load.tcl, without the check for a failed effective capacitance iteration and without the debug switch that makes OpenSTA report one. A path timed under dmp_ceff_elmore on a net where that iteration gave up would have passed with whatever delay OpenSTA fell back to.
     - medium
     - Both scripts source sta/quiet.tcl, whose quiet reader fails on a warning, an error or a failed iteration, and whose calculator step turns the debug switch on.
     - tests/test_sta_paths.py (a step that prints nothing amiss passes, and one that prints a warning or a failed iteration fails)
   * - C5
     - Every cell shipped without the hold of D rising, and sg13g2_dfrbp_1 without any hold of D, because the hold tables bend in their first interval more than two refinements followed.
     - medium
     - The refinement of C6. The hold tables start from the kit's slew index and gain points until they hold or each axis has 13 points.
     - The rewrite of the four cells under C6, in wisket runs (21 December 2026, constraint tables written again at ec71fb6), and signoff/pending for what it still leaves out.
   * - C6
     - A random draw of 95 points at 02b415c found the removal of RESET_B on sg13g2_dfrbp_1 1.54 of the bound off at a 22.13 ps RESET_B slew and a 97.65 ps CLK slew, in a table that passes its three bench points. Its grid started from four points and split cells at their arithmetic middles, so its first interval ran to 267 ps, and the check at the middle, 143 ps, passed while the table missed nearer the fast corner.
     - high
     - Constraint and pulse width tables start from the kit's slew index on both axes. Each cell is checked a quarter and three quarters across each axis (G1), and refinement goes on while a cell misses, by a count of 13 points per axis rather than two passes. The point is a fixed case, and the four cells were written again under the new method ahead of sg13g2_sdfbbp_1.
     - tests/test_grid.py (a square root bend at the fast corner that the middle of the cell passes and a quarter misses gains its point there, a line and a grid at their count and one past it, the worst interval first in either order). tests/test_held_points.py (the point of the draw against lib/wisket_tt.lib). ``wisket study offgrid`` with seed 20261221, in wisket runs (21 December 2026, the off-grid draw with seed 20261221).
   * - C7
     - pytest runs serially and took 742 s of a 1,092 s CI on a fresh clone with 8 cores, against the 390 s measured on two cores elsewhere, so CI's share on a slower two-core host is larger than wisket runs (20 December 2026, CI on two cores at 6b92dff) shows.
     - low
     - None in this change. The test that this change adds to pytest runs one search at transistor level, about 17 s.
     - CI's own run time, watched at each review. At 17db20d pytest took 708 s of a 1,206 s CI on a fresh clone held to six cores.
   * - C8
     - The 16 setup, hold, recovery and removal tables of sg13g2_sdfbbp_1 refined for 3.5 hours on 8 workers and finished 3. Q of this cell reaches 90% about 0.29 ns past the clock's 80% point at 18.6 ps, past the fixed 0.25 ns fine-step reach, so about 60% of its trials were void on coarse steps and ran a second transient. Every run also re-parsed its deck on a reset, and the run shared its 8 cores with two more flows and CI.
     - high
     - Each input edge of a search's trials steps finely as long after its 50% crossing as its reference run's outputs answered it, times 1.3, and an edge that no output answered 50 ps past its band (E4, E5). Runs alter their sources and loads in place with no reset. The points of a table whose references stay within 0.1 ps over its whole index share one reference per related slew and scan state (E2). A pool never starts more workers than its cores and keeps its run folders under a folder of its own (E3, E6). The 16 tables come in the next repair, and each stands in signoff/pending under its left_out row meanwhile.
     - tests/test_steps.py (an output edge just inside its reach runs once and one just past it runs again and is counted, on a transistor-level run and on made-up waves). tests/test_ngspice.py (an alter of a source that the deck lacks fails and changes nothing, and a run sends no reset). tests/test_history.py (one session against fresh ones with runs altered in place). tests/test_constraints.py (references that differ by 0.1 ps share and just past it do not, in either order). tests/test_pool.py (a flow given two cores starts two workers, and two flows side by side keep their own run folders). ``wisket study trials`` against the code of 5ac7e89 under ``farm-bench``, in wisket runs (21 December 2026, the trials of both cells against 5ac7e89).
   * - E1
     - A removal trial passes while Q holds its rail, so the reference at the long end of its bracket shows no output edge, and a reach read from it would leave every failing trial, whose Q does switch, to run twice.
     - medium
     - A holding check, the removal of a flip-flop and the hold and removal of a latch, takes its reference at the short end, where the output switches and which must fail. The long end is then shown as the bisection's first trial.
     - tests/test_constraints.py (a holding search runs its reference at the short end, and one that passes there is void).
   * - E2
     - The rule that shares a column's reference when its two ends agree within 0.1 ps shared columns in which a slew inside lay further off: on the first measurement two columns of SCE on sg13g2_sdfbbp_1, 0.111 and 0.108 ps from the shared delay, and once the references stepped to 0.5 ns after the 50% crossing, a column of the hold of D falling on sg13g2_dfrbp_2, 0.105 ps off. The spreads lie near the limit and move with the step windows.
     - medium
     - A table shares only where the references over its whole index stay within 0.1 ps in every column, as measured and written to models/shared_references_tt.json, and then only where its ends agree too. Every other table, and every table of a latch or of a corner with no list, keeps one reference per point.
     - ``wisket study references --write`` on the three flip-flops, in wisket runs (21 December 2026, reference runs over whole tables). tests/test_references.py (a table just past the limit in either order, a column whose middle lies past it, garbled and mixed columns and lists, and only listed tables sharing).
   * - E3
     - Every pool emptied its whole root when it started, and the characterisation's root build/run held the roots of the quiet Q, off-grid and path runs, so any of them started beside a characterisation wiped the other's run folders.
     - medium
     - Each pool makes a folder of its own under the root that it is given and removes it when it closes.
     - tests/test_pool.py (two flows on one root side by side, the first closed while the second runs on).
   * - E4
     - A reference run at the least reach of 0.25 ns ran twice in every search of sg13g2_sdfbbp_1, one trial in three of the fixed list.
     - low
     - A reference steps finely to 0.5 ns after the 50% crossing of each input edge, past the 0.465 ns at which the latest answer of the three flip-flops settles, and at least 50 ps past its 80% point.
     - ``wisket study trials``, which counts the runs that ran again, in wisket runs (21 December 2026, the trials of both cells against 5ac7e89).
   * - E5
     - With one reach for every input edge, the release of the clear and the falling clock, which no output answers, stepped finely for as long as the capturing edge, about a third of the time points of a fast trial of sg13g2_sdfbbp_1.
     - low
     - Each input edge takes its own reach from the reference: an answered edge steps finely to 1.3 times as long after its 50% crossing as its answer took, and an edge that no output answered 50 ps past its band.
     - tests/test_steps.py (each edge's answer by hand, the edge that takes a stretch in either order, quiet edges closing 10 ps past their band, a slow edge keeping its least past its 80% point). tests/test_constraints.py (the reference of a setup trial of sg13g2_sdfbbp_1 names only the capturing clock edge, and its trial runs once with fewer points).
   * - E6
     - A pool asked for more workers than its cores, through --workers or WISKET_WORKERS, started them all.
     - low
     - A pool starts at most one worker per core that its process may run on.
     - tests/test_pool.py (three workers asked on two cores start two, and WISKET_WORKERS counts only below the cores).
   * - G1
     - Checks at a third and two thirds of each cell, as first proposed for C6, sit exactly on the constraint bench's points, which lie a third and two thirds across its first, a middle and its last cell. The bench would then hold each table at points that the refinement had already held to half the bound.
     - medium
     - Checks at a quarter and three quarters, so that the bench's thirds stay unseen (D3).
     - tests/test_grid.py (bench points lie off every share that the refinement checks).
   * - G2
     - A check searched to 0.5 ps from the interpolated table costs about eight runs, so four checks in each of the 36 cells of a 7 by 7 grid would cost three times the grid itself.
     - medium
     - A check searches only as finely as its tolerance around the table and stops once its first bracket holds, three runs where the table holds. Only a point outside is searched on to 0.5 ps, to measure its error.
     - tests/test_grid.py (a check 1 ps off a 100 ps table takes three runs and measures nothing, checks 4 ps off either way are searched to the end with their error).
   * - G3
     - Half the bound taken on the table value lets a check pass an edge 2.5% under a positive table, whose own bound is smaller, at 0.513 of the bound.
     - low
     - The tolerance is taken on the edge, 1 ps below 40 ps and 2.5% of the table over 1.025 above it.
     - tests/test_grid.py (the tolerance holds half the bound on both sides of a positive and a negative table, and 1% past it on the tight side misses).
   * - G4
     - Under a count of points an axis can want more points than it has room for, and which interval gets them decides what is left out.
     - low
     - The intervals with the worst miss get the points first, and among equal misses the faster one.
     - tests/test_grid.py (two intervals with unequal misses in either order, equal misses, and an axis with no room).
