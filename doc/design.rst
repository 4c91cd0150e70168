wisket design as built
======================

wisket characterises IHP SG13G2 sequential cells in ngspice and writes their Liberty. This page describes what is built so far: the kit check, the ngspice sessions and the characterisation of sg13g2_dfrbp_1 at tt. The nets, reductions, drivers, crosstalk predictors and glitch tolerance of the architecture are not built yet, and signoff/pending holds each of them open.

Flow
----

``wisket kit`` checks the five cells against the kit's SPICE, Liberty and LEF. ``signoff extract signoff/wisket.toml`` then writes build/extracted/CELL.spice, the netlist with the capacitances that Magic extracts from the kit's layout. ``wisket characterize`` simulates exactly that netlist with the corner's models, keeps each cell's measurements in build/characterize/CORNER/CELL.json and writes the Liberty from them. ``signoff run`` re-simulates that Liberty.

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - wisket/kit.py
     - kit paths, cells, corners, the kit's index grids and thresholds, cell areas from the LEF, and the kit check
   * - wisket/ngspice.py
     - libngspice through ctypes, one session per process
   * - wisket/pool.py
     - worker processes, one run folder and one session each
   * - wisket/decks/cell.sp
     - the deck template of one cell, every input a PWL source whose corners are parameters
   * - wisket/measure.py
     - crossings, delays, slews, integrals and peaks from waveforms in memory
   * - wisket/characterize.py
     - the benches, the searches and the delay grids
   * - wisket/liberty.py
     - the Liberty writer
   * - wisket/pending.py
     - reads signoff/pending and refuses an accuracy row on it, for CI
   * - wisket/cli.py
     - the ``wisket`` command
   * - sta/read_liberty.tcl
     - reads a Liberty in OpenSTA, for the writer's tests

ngspice sessions
----------------

A worker is one process with one ngspice instance, in its own folder under build/run/ with the kit's .spiceinit, PDK=ihp-sg13g2, OMP_NUM_THREADS=1 and ngspice's own ``num_threads`` at 1. There is one worker per core that the process may run on. A session loads the deck of one cell and corner once. Each further point is a set of alterparam commands, a reset and a transient, so the models are read once per deck. alterparam only reaches the deck loaded last, so a session holds one circuit and a new deck replaces it.

Results come from the vectors in memory. Any line that ngspice writes to stderr voids the run, except its two notes on a gmin stepping that succeeded. A warning counts too, since ngspice only warns about a PWL source whose corners run backwards. A transient that ends before its stop time, a vector that is missing and a crossing that a bench needs outside a search void the point as well. A voided point stops the step with a message that names the deck, bench, cell, corner, loads and every parameter. A search may see a trial that does not capture, which is a failed trial and not a void.

Each run has a fixed stop time and a largest step tied to its input ramp, an eighth of the full-swing ramp, floored at 2 ps and capped at 10 ps. The cap is set by the outputs rather than the inputs. Q into 1 fF switches in about 20 ps however slow the clock is, and with the step capped at 10 ps and ``trtol=0.3`` the delays and slews of four test points (18.6 ps and 2.507 ns input slews, 1 fF to 300 fF) stayed within 0.5 ps of runs with a 0.5 ps step. Without the cap, steps of ramp/8 missed a 30 ps slew by 10 ps. Search trials only compare delays, and use steps of an eighth of the ramp between 10 and 40 ps. Options are ``reltol=1e-4 method=gear trtol=0.3``.

Characterisation
----------------

Inputs are straight ramps, and the slew of a ramp is its 20 to 80% time, so the full ramp is the slew over 0.6. Delays run between 50% points. Slews are taken between 20% and 80% of VDD. The slew index is the kit's, seven points from 18.6 ps to 2.507 ns, and the load index starts as the kit's, seven points from 1 fF to 300 fF. Both outputs carry the load of the point, so each output's table holds the other output at the same load. A pin that is not under test switches with an 18.6 ps slew.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus and outcome
   * - CLK to Q and Q_N
     - One run captures 1 and then 0, giving both edges of both outputs.
   * - RESET_B to Q and Q_N (clear, preset)
     - From a stored 1, RESET_B falls in each side state of CLK and D. Each output's table takes the side state in which its delay is longest, with that state's slew.
   * - setup and hold of D
     - A first clock edge stores the opposite of the bit under test, then D moves against the next rising edge. The delay from CLK to Q at the long end of the bracket is the reference, and a trial passes when Q reaches the captured bit, stays there and is at most 10% later. Both outputs carry 1 fF.
   * - recovery and removal of RESET_B
     - D is high and RESET_B is released around the rising edge. Recovery passes as setup does. Removal passes when Q never leaves 0 by more than 10% of VDD.
   * - pulse width of CLK high, CLK low, RESET_B low
     - A pulse of the given width between 50% points, which stops short of the rail when it is narrower than its ramp. CLK pulses must capture with at most 10% more delay than a long pulse. RESET_B pulses must clear Q and keep it cleared, with CLK low and with CLK high, and the wider width of the two is written.
   * - pin capacitance
     - Charge from the pin's source over a 96.6 ps ramp and 1 ns after it, over VDD, with CLK low, D low and RESET_B high so that no stored bit changes.

Each search is a bisection of 10 iterations over a bracket whose two ends are simulated first. A constraint's bracket reaches half of both ramps plus 0.6 ns to either side of the clock edge, and a pulse width runs from zero to the ramp plus 2 ns. The long end must pass and the short end must fail, or the point is void. The passing end of the final interval is written.

Points between the grid
~~~~~~~~~~~~~~~~~~~~~~~

The arcs bound is 5% or 2 ps, whichever is larger, between points as on them. After the grid of an arc is simulated, a direct run at the centre of every cell of the grid is compared with the bilinear interpolation of its tables. A cell whose centre lies further off than half the bound gets two more runs at the middles of its edges, one along slew and one along load. The axis whose middle misses gains the midpoint of that interval in its index, and both axes do when only the centre misses. The new rows and columns are simulated and the new cells checked, twice at most. An arc that still misses the full bound is left out of the Liberty and reported with its error, for signoff/pending.

In the run below, both CLK arcs gained loads of 6.6 fF and 12.2 fF, and both RESET_B arcs gained 12.2 fF. Nothing was left out. The new index points exist because the output slews bend sharply between 1 fF and 23.4 fF, where the cell's own capacitance dominates.

Runs and time
~~~~~~~~~~~~~

The runs and the 8-worker times come from the run of ``wisket characterize --corner tt`` on 19 December 2026 on this machine, with 8 workers. The time per run is the wall time of the step times the workers over its runs. The 2-core times come from the CI sample of ``.ci/run`` in a fresh clone on the same day and machine, held to two cores with taskset, which made the same 1916 runs.

.. list-table::
   :header-rows: 1

   * - Step
     - ngspice runs
     - 8 workers (s)
     - Time per run (s)
     - 2 cores (s)
   * - outputs from CLK, grid and centres
     - 129
     - 32.6
     - 2.02
     - 77
   * - outputs from RESET_B, grid and centres
     - 440
     - 50.9
     - 0.93
     - 156
   * - setup of D
     - 384
     - 43.9
     - 0.91
     - 127
   * - hold of D
     - 384
     - 42.1
     - 0.88
     - 137
   * - recovery of RESET_B
     - 192
     - 15.1
     - 0.63
     - 45
   * - removal of RESET_B
     - 192
     - 15.2
     - 0.63
     - 51
   * - pulse width
     - 192
     - 19.0
     - 0.79
     - 67
   * - pin capacitance
     - 3
     - 0.6
     - 1.6
     - 2
   * - all of sg13g2_dfrbp_1 at tt
     - 1916
     - 219.4
     - 0.92
     - 662

On two cores a run takes about 0.7 s of one core, against about 0.9 s when eight workers share this machine's cores. The whole of ``.ci/run`` took 737 s on two cores, of which the sample took 662 s and ``signoff run`` under a minute.

Results
-------

``signoff run signoff/wisket.toml`` on that library ended SIGNOFF OPEN, with logic, liberty (for sg13g2_dfrbp_1), arcs and reference passing. The median error of our delays and slews against the kit's tables at tt was 1.59%, against a bound of 10%. Our constraints lie 23% from the kit's at the median, which signoff does not judge because definitions of setup and hold differ. Its arcs check compares constraints, pulse widths and capacitances only roughly. We hold pin capacitance to 5% of a small-signal admittance integrated over the swing (tests/test_pin_capacitance.py), and no own bound on constraints exists yet.
