wisket runs
===========

This page logs the runs behind the figures of wisket design as built, oldest first. Each run gives its commit and its workers first, and says so where they were not recorded. Times of day are UTC. Runs that carry no date stand together at the end.

19 December 2026, false position against halving
------------------------------------------------

The commit of these two runs is not recorded, and each had 8 workers. Two runs of ``wisket characterize --corner tt``, one with each way, set halving against a pair of trials a quarter picosecond to either side of where the delays of the two ends put the edge, by false position. The five constraint tables that both finished took 5,394 runs by false position against 5,303 by halving, and the pulse widths 451 against 464.

19 December 2026, the characterisation of sg13g2_dfrbp_1
--------------------------------------------------------

The commit of this run is not recorded, and it had 8 workers on this machine. It is the run of ``wisket characterize --corner tt`` that wrote the sg13g2_dfrbp_1 group of lib/wisket_tt.lib at the time. The constraint and pulse width tables run together, one thread each and sharing the workers, so each table's time is the wall time until it was done. Before the change that this run came with, the same command took 1,916 runs and 219 s, of which the constraints and pulse widths took 1,344 runs, with searches that ended up to 9.3 ps wide and nothing checked between their points.

Its delay grids were refined at the middles of their cells, twice at most. Both CLK arcs of sg13g2_dfrbp_1 gained loads of 6.6 fF and 12.2 fF that way, and both RESET_B arcs 12.2 fF, because the output slews bend sharply between 1 fF and 23.4 fF, where the cell's own capacitance dominates.

.. list-table::
   :header-rows: 1

   * - Step
     - Final index
     - ngspice runs
     - 8 workers (s)
   * - outputs from CLK, grid and centres
     - 7 by 9
     - 129
     - 34.8
   * - outputs from RESET_B, grid and centres
     - 7 by 8
     - 440
     - 58.6
   * - setup of D rising
     - 6 by 8
     - 922
     - 1,200
   * - setup of D falling
     - 7 by 8
     - 1,020
     - 1,168
   * - hold of D rising, left out
     - 11 by 11
     - 1,854
     - 1,366
   * - hold of D falling, left out
     - 9 by 9
     - 1,434
     - 1,436
   * - recovery of RESET_B
     - 5 by 8
     - 754
     - 1,038
   * - removal of RESET_B
     - 6 by 7
     - 753
     - 1,028
   * - pulse width of CLK high, left out
     - 7
     - 241
     - 321
   * - pulse width of CLK low
     - 6
     - 200
     - 397
   * - pulse width of RESET_B low
     - 7
     - 478
     - 422
   * - constraints and pulse widths together
     - 
     - 7,656
     - 1,436
   * - pin capacitance
     - 
     - 3
     - 0.8
   * - all of sg13g2_dfrbp_1 at tt
     - 
     - 8,228
     - 1,530

20 December 2026, the setup and hold definition
-----------------------------------------------

The commit of these runs is not recorded, ``wisket study definition`` had 8 workers on this machine, and the workers of signoff's reference check are not recorded. Our constraints of sg13g2_dfrbp_1 lay 23% from the kit's tables at the median before the searches were refined and 24.6% after, by signoff's reference check of that cell alone on 20 December 2026, before the latches joined the library.

The table below comes from the run of ``wisket study definition`` after the last change to the benches. Its 40 searches took 540 ngspice runs and 83 s. Values are in ps, and a negative hold means D may change before the clock edge.

.. list-table::
   :header-rows: 1

   * - Check
     - D
     - Both slews (ps)
     - 5%
     - 10%
     - 20%
     - 10 ps
     - Capture
     - Kit
   * - setup
     - rising
     - 18.6
     - 185.5
     - 167.0
     - 146.7
     - 179.3
     - 114.0
     - 112.5
   * - setup
     - rising
     - 516.36
     - 258.2
     - 238.2
     - 221.8
     - 272.4
     - 209.7
     - 185.9
   * - setup
     - falling
     - 18.6
     - 159.0
     - 149.7
     - 140.5
     - 155.9
     - 119.5
     - 114.9
   * - setup
     - falling
     - 516.36
     - 220.4
     - 210.4
     - 201.1
     - 224.7
     - 187.6
     - 170.6
   * - hold
     - rising
     - 18.6
     - 14.8
     - -15.4
     - -54.8
     - 4.9
     - -83.8
     - -56.2
   * - hold
     - rising
     - 516.36
     - -34.9
     - -92.0
     - -156.9
     - -10.0
     - -179.7
     - -137.5
   * - hold
     - falling
     - 18.6
     - -16.0
     - -30.2
     - -45.6
     - -21.0
     - -84.4
     - -31.8
   * - hold
     - falling
     - 516.36
     - -74.2
     - -106.3
     - -129.1
     - -44.9
     - -155.5
     - -94.2

The 10% column of setup agreed with our written library within 0.3 ps at its four points. Our hold tables were left out of the library when this study ran, so the hold rows had nothing to agree with. No single criterion comes near the kit at every point. The kit's setup sits on our capture limit at 18.6 ps, 1.5 ps above it with D rising and 4.6 ps with D falling. At 516.36 ps it lies 17 to 24 ps below the capture limit, and since a trial that does not capture fails under every criterion, no pass criterion reaches it there. The kit's hold falls within the range of our pushout criteria. With D rising it is 1.4 ps from our 20% value at 18.6 ps and lies between our 10% and 20% values at 516.36 ps. With D falling it is 1.6 ps from our 10% value at 18.6 ps and lies between our 5% and 10% values at 516.36 ps. Over these eight values the median of our difference from the kit, relative to the kit's value, is 29% at 10% pushout, 21% at 20%, 22% for capture, 44% at 5% and 49% at 10 ps.

20 December 2026, the latches
-----------------------------

The commit of this run is not recorded, and it had 8 workers on this machine. The run of ``wisket characterize --corner tt`` wrote the groups of sg13g2_dlhq_1 and sg13g2_dllrq_1 in lib/wisket_tt.lib. It made the same runs for sg13g2_dfrbp_1 as the run of 19 December and the same cell group, in 1,648 s. A left-out table stood in signoff/pending with its worst miss. Every miss of a latch table lies at the middle of the first interval of one slew, 80.8 ps, or inside it, where the tables bend more than two refinements follow. Those tables came back once they were refined by a count of points, under 21 December 2026, constraint tables written again at ec71fb6.

.. list-table::
   :header-rows: 1

   * - Cell
     - Step
     - Final index
     - ngspice runs
     - 8 workers (s)
   * - sg13g2_dlhq_1
     - D to Q, grid and centres
     - 8 by 9
     - 149
     - 12.4
   * - 
     - GATE to Q, grid and centres
     - 8 by 9
     - 149
     - 21.4
   * - 
     - setup of D rising
     - 6 by 6
     - 698
     - 
   * - 
     - setup of D falling
     - 11 by 10
     - 1,792
     - 
   * - 
     - hold of D rising, left out
     - 7 by 8
     - 1,037
     - 
   * - 
     - hold of D falling
     - 11 by 9
     - 1,645
     - 
   * - 
     - pulse width of GATE high
     - 7
     - 239
     - 
   * - 
     - constraints and pulse widths together
     - 
     - 5,411
     - 408
   * - 
     - all of the cell
     - 
     - 5,711
     - 442
   * - sg13g2_dllrq_1
     - D to Q, grid and centres
     - 7 by 7
     - 85
     - 7.8
   * - 
     - GATE_N to Q, grid and centres
     - 7 by 7
     - 85
     - 12.1
   * - 
     - RESET_B falling to Q, grid and centres
     - 11 by 9
     - 633
     - 44.7
   * - 
     - RESET_B rising to Q, grid and centres
     - 11 by 9
     - 209
     - 9.4
   * - 
     - setup of D rising, left out
     - 9 by 12
     - 1,704
     - 
   * - 
     - setup of D falling
     - 6 by 6
     - 696
     - 
   * - 
     - hold of D rising, left out
     - 8 by 12
     - 1,567
     - 
   * - 
     - hold of D falling
     - 7 by 8
     - 1,064
     - 
   * - 
     - recovery of RESET_B, left out
     - 8 by 10
     - 1,425
     - 
   * - 
     - removal of RESET_B, left out
     - 9 by 10
     - 1,588
     - 
   * - 
     - pulse width of GATE_N low, left out
     - 6
     - 202
     - 
   * - 
     - pulse width of RESET_B low
     - 7
     - 476
     - 
   * - 
     - constraints and pulse widths together
     - 
     - 8,722
     - 720
   * - 
     - all of the cell
     - 
     - 9,737
     - 795

20 December 2026, the characterisation that added energy, leakage and sg13g2_dfrbp_2
------------------------------------------------------------------------------------

The commit of this run is not recorded, and it had 8 workers on this machine. ``wisket characterize --corner tt --grids lib/wisket_tt.lib`` added energy, leakage and sg13g2_dfrbp_2. With ``--grids`` each cell that the given library holds is filled on that library's index and refined no further, and each cell that it lacks is refined afresh. So sg13g2_dfrbp_1 and the latches kept the index that the runs above chose, with the same tables left out, and they took 2,271, 2,361 and 1,507 runs in 403, 183 and 155 s. Their delay and slew tables agree with the earlier ones within 0.005 ps. Their constraint tables moved by at most 0.38 ps, within the 0.5 ps of a search, because a search on a fixed index starts from other neighbours than during refinement. Each cell's energy and leakage added 14 to 21 runs of the pin capacitance bench, one per input and slew, and 3 leakage runs, 2 to 4 s of the 8 workers in all. On one core a pin capacitance run takes about 0.5 s and a leakage run 1.5 to 4.4 s, the 200 us hold included. The energy of the outputs comes from the delay runs and costs none.

sg13g2_dfrbp_2 was refined afresh on the 600 fF load index. Its left-out tables stood in signoff/pending with their worst misses. As for sg13g2_dfrbp_1, each constraint table's time is the wall time until it was done.

.. list-table::
   :header-rows: 1

   * - Step
     - Final index
     - ngspice runs
     - 8 workers (s)
   * - outputs from CLK, grid and centres
     - 7 by 9
     - 129
     - 34.9
   * - outputs from RESET_B, grid and centres
     - 7 by 7
     - 340
     - 45.5
   * - setup of D rising
     - 6 by 8
     - 913
     - 1,067
   * - setup of D falling
     - 7 by 8
     - 1,019
     - 1,286
   * - hold of D rising, left out
     - 10 by 9
     - 1,421
     - 1,188
   * - hold of D falling
     - 9 by 10
     - 1,573
     - 1,264
   * - recovery of RESET_B
     - 6 by 9
     - 996
     - 972
   * - removal of RESET_B
     - 6 by 7
     - 753
     - 990
   * - pulse width of CLK high, left out
     - 7
     - 236
     - 306
   * - pulse width of CLK low, left out
     - 6
     - 199
     - 383
   * - pulse width of RESET_B low
     - 7
     - 477
     - 441
   * - constraints and pulse widths together
     - 
     - 7,587
     - 1,286
   * - pin capacitance and input energy
     - 
     - 21
     - 3.3
   * - leakage
     - 
     - 3
     - 1.9
   * - all of sg13g2_dfrbp_2 at tt
     - 
     - 8,080
     - 1,371

The run then refined sg13g2_sdfbbp_1 afresh and voided after 161 minutes in all. Its delay grids and 19 of its 20 constraint and pulse width tables were done, and the last, the RESET_B low pulse width, met a trial at a 1.263 ns slew with CLK high that ngspice stopped with a time step too small at its stop time. The note of that run said that the same trial ran through in a fresh session. That did not hold. The trial voids in a fresh session too. The cause was a last step too short for ngspice to converge on, described in wisket design as built (ngspice sessions). The run then wrote the Liberty only at its end, so ``wisket liberty --corner tt --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1`` wrote the committed files from the four cells that the run had kept. sg13g2_sdfbbp_1 stood in signoff/pending until a run got through it. Its tables took about 1.2 hours of the 8 workers apart from the last one, and the four tables of SCE, searched in both scan states, took about 3,000 runs each to 8 by 9 points.

20 December 2026, CI at 813ce4a on six cores
--------------------------------------------

This run was at commit 813ce4a on six cores of this machine, held there with taskset, and its workers are not recorded. ``.ci/run`` in a fresh clone, with HOME empty, ran ``signoff run signoff/wisket.toml`` on the committed library and a CI sample filled on its index, and it ended SIGNOFF OPEN with rc 0 in 1,203 s. lock, rebuilt, logic (6 of 6), arcs (149 of 149 over four cells, energy and leakage among them), reference and spec passed, and liberty is open only on sg13g2_sdfbbp_1, which is not in the Liberty yet. The median error of our delays and slews against the kit's tables at tt was 1.59%, against a bound of 10%. Our constraints of the four cells lie 19.3% from the kit's at the median, which signoff notes and does not judge.

.. list-table::
   :header-rows: 1

   * - Spec row
     - Points
     - Runs
     - error_ratio
   * - constraint_between (sg13g2_dfrbp_1)
     - 18
     - 322
     - 0.776
   * - constraint_between_sg13g2_dfrbp_2
     - 18
     - 322
     - 0.839
   * - constraint_between_sg13g2_dlhq_1
     - 12
     - 183
     - 0.854
   * - constraint_between_sg13g2_dllrq_1
     - 9
     - 183
     - 0.275

Every bound is 1. The worst point of sg13g2_dfrbp_2 is the removal of RESET_B at 101.6 ps and 184.5 ps, table -113.89 ps against -109.30 ps. The tables that are left out of the library stand in signoff/pending with their errors, and the bench of a cell skips only those. ``wisket map`` mapped the shift register onto 4 sg13g2_dfrbp_1 with the fresh sample and the committed library, and the latch pipeline onto 4 sg13g2_dlhq_1 and 4 sg13g2_dllrq_1 with the committed library. It lists the direct instances as not linked, since neither file holds sg13g2_sdfbbp_1.

signoff's arcs check holds each leakage state and each pin's rise plus fall energy to a fresh ngspice run within a factor of 1.35. In that CI run its 17 energy items of the four cells lay within 4.1% of ours wherever they were above 1 fJ, the worst being GATE of sg13g2_dlhq_1 at 19.41 fJ against 20.23 fJ. Our leakage lay 0% to 17% under its value in each of the 10 states that it ran, since it counts the current of every source where we count VDD's alone.

20 December 2026, the probe of the last step
--------------------------------------------

This probe ran outside the repository, and neither its commit nor its workers are recorded. It took the trial of sg13g2_sdfbbp_1 that voided the characterisation that added energy, leakage and sg13g2_dfrbp_2. We sent the stop rounded to 9 digits and the PWL corners to 12, and on that trial the last point landed 1.6e-19 s short of the rounded stop. The probe moved the stop past the landing point by a set gap. The 5 gaps up to 2e-22 s ended cleanly, within ngspice's own equality of 100 units in the last place, 10 of the 12 gaps from 5e-22 s to 3e-19 s voided, and the 14 gaps from 4e-19 s to 1e-15 s converged.

20 December 2026, the four cells written again with the step cap
----------------------------------------------------------------

The commit of this run is not recorded, and it had 3 workers, beside the run of sg13g2_sdfbbp_1 on 5 more. The step cap of the fix of design review P6 moved the CI sample's energies at 300 fF by up to 1.2%, past the 1% of signoff's rebuilt check, so we wrote the committed files again with the fixed code. ``wisket characterize --corner tt --grids lib/wisket_tt.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 --build build/regen`` filled the four cells on their committed index, and ``wisket liberty --corner tt --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 --build build/regen`` wrote lib/wisket_tt.lib and lib/sample/ from it. sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhq_1 and sg13g2_dllrq_1 took 2,270, 3,094, 2,362 and 1,509 runs in 529, 864, 257 and 155 s, 30 minutes together. Every delay and slew table moved by at most 0.32 ps and every constraint table by at most 0.5 ps, the resolution of a search. The energies moved more than the cap can explain. Output energies above 1 fJ moved by up to 3.9%, on GATE to Q of sg13g2_dlhq_1, and input energies by up to 0.3 fJ, 17% of the 1.4 fJ of D on sg13g2_dfrbp_2 at the slowest slew. So our energy tables hold to about 0.3 fJ or 4%, and no tighter.

20 December 2026, sg13g2_sdfbbp_1 with the fix of the last step
---------------------------------------------------------------

This run was at commit 6a3f072 with 5 workers, beside the rewrite of the other four cells and two CI runs. With the fix, ``wisket characterize --corner tt --cells sg13g2_sdfbbp_1 --grids lib/wisket_tt.lib`` refined sg13g2_sdfbbp_1 afresh and ran through with no void. It took 31,858 runs in 7,134 s and kept every table. Each table's time is the wall time until it was done, since the constraint and pulse width tables run together. The four tables of SCE, searched in both scan states, took about 3,000 to 3,500 runs each. The run leaves out what misses between points after refinement. These are Q_N falling from SET_B, 1.63 of the bound at 9.4 fF and a 2.35 ns slew, the setup of SCE rising and falling and the hold of SCE rising, 1.44, 1.25 and 1.5 of the bound, and the pulse widths of CLK high, CLK low and RESET_B low, 2.16, 1.60 and 1.05 of the bound, each in the first interval of one of its axes. The cell enters the Liberty with its constraint bench under the remaining cells at tt.

.. list-table::
   :header-rows: 1

   * - Table
     - Final index
     - ngspice runs
     - 5 workers (s)
   * - outputs from CLK
     - 7 by 9
     - 516
     - 105
   * - outputs from RESET_B
     - 8 by 9
     - 596
     - 78
   * - outputs from SET_B, Q_N left out
     - 10 by 10
     - 860
     - 112
   * - pulse width of CLK high, left out
     - 6
     - 201
     - 1,088
   * - pulse width of CLK low, left out
     - 6
     - 202
     - 1,098
   * - pulse width of RESET_B low, left out
     - 7
     - 485
     - 1,123
   * - pulse width of SET_B low
     - 7
     - 489
     - 1,138
   * - setup fall of D
     - 4 by 5
     - 363
     - 2,310
   * - setup rise of D
     - 6 by 8
     - 914
     - 4,558
   * - setup rise of SCD
     - 6 by 8
     - 893
     - 4,602
   * - hold rise of D
     - 7 by 7
     - 892
     - 4,657
   * - hold fall of D
     - 10 by 12
     - 1,983
     - 4,898
   * - hold rise of SCD
     - 6 by 7
     - 772
     - 4,938
   * - recovery rise of RESET_B
     - 10 by 10
     - 1,723
     - 5,066
   * - setup fall of SCD
     - 7 by 8
     - 1,028
     - 5,151
   * - removal rise of RESET_B
     - 10 by 11
     - 1,804
     - 5,295
   * - removal rise of SET_B
     - 9 by 10
     - 1,608
     - 5,471
   * - hold fall of SCD
     - 9 by 8
     - 1,292
     - 5,584
   * - recovery rise of SET_B
     - 11 by 13
     - 2,471
     - 5,769
   * - setup fall of SCE, left out
     - 8 by 9
     - 3,120
     - 5,967
   * - setup rise of SCE, left out
     - 8 by 9
     - 3,033
     - 6,239
   * - hold rise of SCE, left out
     - 7 by 12
     - 3,526
     - 6,617
   * - hold fall of SCE
     - 8 by 9
     - 3,041
     - 6,828
   * - pin capacitance and input energy
     - 
     - 42
     - 7.6
   * - leakage
     - 
     - 3
     - 2.3
   * - clear and preset together
     - 
     - 1
     - 0.8
   * - all of sg13g2_sdfbbp_1 at tt
     - 
     - 31,858
     - 7,134

20 December 2026, the probes of three step policies
---------------------------------------------------

These probes ran outside the repository, and neither their commit nor their workers are recorded. We looked at three policies before the step windows, over the trials of ``wisket study trials`` with fine steps as the reference. Lifting the cap to 50 or 100 ps everywhere moved edges by up to 1 ps at the 2.507 ns slew. Windows with a reach of 0.2 to 0.4 ns for every run kept the search trials within 0.12 ps, but moved CLK to Q into 300 fF by 0.9 to 1.9 ps, because that output edge outlasts the reach. A band of 30% to 70% moved a failing CLK high pulse by 0.64 ps. Placing a trial's events from the start of its run, the first of the ways that we looked at, would save little once the quiet stretch before the edges steps at 100 ps. The stretch from the stored bit to the band of the edges under test takes 62 of the 985 time points of a setup trial at 2.507 ns, with the slow ramps' first fifth, and 9 of the 396 at 18.6 ps, so we left the events where they were.

20 December 2026, the study of trials at 03806fd
------------------------------------------------

Both runs were at commit 03806fd with one worker each, on one core each, while a characterisation ran on four more. ``wisket study trials --workers 1`` ran with ``--steps fine`` and with ``--steps windows`` side by side at 20:53 UTC. The time points repeat from run to run, but the seconds moved by up to 40% between two runs under the same load, so the points are the yardstick. None of the 48 windowed runs had to run again with fine steps.

.. list-table::
   :header-rows: 1

   * - Slew
     - Trial
     - Runs
     - Median points, fine
     - Median points, windows
     - Median s, fine
     - Median s, windows
   * - 18.6 ps
     - setup of D
     - 6
     - 741
     - 403.5
     - 0.51
     - 0.37
   * - 
     - hold of D
     - 6
     - 792
     - 450.5
     - 0.90
     - 0.48
   * - 
     - CLK high pulse
     - 3
     - 585
     - 239
     - 0.41
     - 0.36
   * - 
     - CLK low pulse
     - 3
     - 728
     - 392
     - 0.55
     - 0.53
   * - 
     - CLK to Q into 1 fF
     - 3
     - 676
     - 645
     - 0.71
     - 0.72
   * - 
     - CLK to Q into 300 fF
     - 3
     - 2,996
     - 2,977
     - 2.43
     - 2.40
   * - 2.507 ns
     - setup of D
     - 6
     - 2,381.5
     - 988.5
     - 1.47
     - 1.21
   * - 
     - hold of D
     - 6
     - 2,434
     - 1,036.5
     - 1.69
     - 1.11
   * - 
     - CLK high pulse
     - 3
     - 2,320
     - 867
     - 1.77
     - 1.03
   * - 
     - CLK low pulse
     - 3
     - 3,710
     - 1,507
     - 2.82
     - 1.71
   * - 
     - CLK to Q into 1 fF
     - 3
     - 2,419
     - 1,226
     - 1.14
     - 1.46
   * - 
     - CLK to Q into 300 fF
     - 3
     - 3,318
     - 2,644
     - 1.87
     - 2.48

The search trials take 43% to 63% fewer time points, and most of the gain lies at the slow slews, where a ramp of 4.2 ns took 840 fine steps. A delay run into 300 fF keeps almost all of its points, because its reach covers the slow output edge. ngspice's own count of Newton iterations, read with ``rusage`` in a probe on the same commit, fell from 2,050 to 1,321 for a setup trial at 18.6 ps and from 5,679 to 2,889 at 2.507 ns. The iterations fall less than the points, since a long step takes more iterations to converge. Each trial also pays about 0.09 s for the ``reset`` that applies its alterparam values, whatever its steps, as a probe of the same day timed it on a setup trial.

20 December 2026, the study of the step policies at 03806fd
-----------------------------------------------------------

This run was at commit 03806fd with 3 workers, from 20:55 UTC. ``wisket study steps`` ran on the library before its rewrite under the step windows, took 611 s and met all three of its limits. Every bench edge came out the same under both policies, since a search's result moves only when one of its trials passes under one policy and fails under the other.

.. list-table::
   :header-rows: 1

   * - Points
     - Figures
     - Largest move (ps)
     - Windowed runs run again
   * - CLK arcs and RESET_B arcs of sg13g2_dfrbp_1
     - 36 delays and slews
     - 0.066
     - 3 over all 18 points
   * - setup, hold and pulse width searches of sg13g2_dfrbp_1
     - 12 edges
     - 0.250
     - 
   * - bench of sg13g2_dfrbp_1, error_ratio 0.7678 under both
     - 18 edges, 322 runs each way
     - 0
     - 4
   * - bench of sg13g2_dlhq_1, error_ratio 0.8536 under both
     - 12 edges, 183 runs each way
     - 0
     - 1
   * - bench of sg13g2_dllrq_1, error_ratio 0.2746 under both
     - 9 edges, 183 runs each way
     - 0
     - 5
   * - bench of sg13g2_dfrbp_2, error_ratio 0.8084 under both
     - 18 edges, 322 runs each way
     - 0
     - 14

20 December 2026, the four cells written again under the step windows
---------------------------------------------------------------------

This run was at commit 03806fd with 4 workers, beside the studies of the step policies. With the step windows, ``wisket characterize --corner tt --grids lib/wisket_tt.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 --build build/regen`` filled the four cells again on their committed index, and ``wisket liberty`` with the same cells wrote lib/wisket_tt.lib and the smaller lib/sample from it. sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhq_1 and sg13g2_dllrq_1 took 2,270, 3,095, 2,361 and 1,507 runs in 295, 548, 127 and 134 s, 18 minutes together. Every constraint table moved by at most 0.5 ps, the resolution of a search, and every delay and slew by at most 0.28 ps but one. Leakage and pin capacitance did not move at all, since their runs keep the fine step throughout. The energies of sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_dlhq_1 moved by at most 1.3 fJ or 3.8%, within what our energy tables hold. On sg13g2_dllrq_1 the release of RESET_B into 180 and 300 fF moved by up to 0.86 fJ, 11% of its 8 fJ. At 300 fF the supply gives that edge about 440 fJ and the load's own charge takes 432 fJ of it, so 0.2% of the supply's draw shows as 11% of what is left.

The one exception is the RESET_B clear arc of sg13g2_dllrq_1 at a 252 ps slew into 1 fF. Its fall_transition moved from 25.15 to 23.94 ps and its fall_power from 16.5 to 9.4 fJ. The bench then took the side state of GATE and D with the slowest delay, and with it that state's slew and energy. Here three states lie within 0.03 ps of each other in delay, while their slews differ by 1.3 ps and their energies by 7 fJ, so the windows moved the choice. Run state by state in a probe on the same commit, each state's delay moved by at most 0.03 ps and its slew by at most 0.1 ps between the policies. Design review W6 kept this choice of state open until each entry took its own worst over the states, described in wisket design as built (Worst over side states).

20 December 2026, CI on two cores at 6b92dff
--------------------------------------------

This run was at commit 6b92dff, held to two cores with taskset while nothing else ran on the machine, and its workers are not recorded. We ran ``.ci/run`` in a fresh clone at 21:17 UTC with an empty HOME. It ended with rc 0 and SIGNOFF OPEN in 894 s. Its step times stand in the 6b92dff column of the table under 21 December 2026, CI on two cores at d0983ab, and come from its log and from the times at which it wrote its files. The earlier run of commit 813ce4a, the column before, was held to two cores the same way but shared the machine with a second CI run on the other six cores, and earlier two-core runs of one commit varied by about a fifth. signoff runs its logic, arcs and spec checks side by side, so their seconds overlap, and the whole of ``signoff run`` took 287 s.

At 6b92dff both targets were met. The sample fell most, because it now fills 5 tables of sg13g2_dfrbp_1, 534 runs, where it filled all 18 tables, 2,271 runs, and its searches take the windows. Its steps took 25 s for the CLK arcs, 157 s for setup of D rising and the CLK low pulse width together, and 9 s for pin capacitance and leakage. The four benches take 1,010 runs under either step policy, by the study of the step policies at 03806fd, and in that study 24 of the windowed runs ran again with fine steps. In CI they gave the same error ratios to four digits as before. Part of their fall and all of the arcs check's come from the quieter machine, since signoff's arcs check simulates with its own decks, which our step policy does not touch. pytest grew by 148 s, most of it in the history test of design review P6 and the comparison of the step policies on 18 grid points, about 80 s on two workers.

21 December 2026, constraint tables written again at ec71fb6
------------------------------------------------------------

This run was at commit ec71fb6, one process per cell with 3 workers each, so 12 workers shared the 8 cores of this machine, with up to 4 more processes of draws and tests beside them. It refined every constraint and pulse width table of sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhq_1 and sg13g2_dllrq_1 by a count of points, described in wisket design as built (Points between the grid). ``wisket characterize --corner tt --cells CELL --grids lib/wisket_tt.lib --refine-searches --build build_CELL`` ran for each cell from 00:42 UTC. ``--refine-searches`` keeps the committed index of each delay grid, and refines every constraint and pulse width table afresh from the kit's slew index, those that the library had left out among them. ``wisket liberty --corner tt --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1`` then wrote lib/wisket_tt.lib and lib/sample from the four results. The delay grids, with their energies, were filled on their committed index as in the rewrites of 20 December and came out the same to the last digit, and the pin capacitance and leakage runs were made again.

The table compares the runs of each table with the runs that wrote it before, those of 19 and 20 December. Seconds are not compared, since the earlier runs had 8 workers to themselves and this one shared them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Table
     - Index before
     - Runs before
     - Index now
     - Runs now
   * - sg13g2_dfrbp_1
     - setup rise of D
     - 6 by 8
     - 922
     - 7 by 8
     - 1,252
   * - 
     - setup fall of D
     - 7 by 8
     - 1,020
     - 10 by 12
     - 3,805
   * - 
     - hold rise of D
     - 11 by 11, left out
     - 1,854
     - 13 by 13
     - 5,373
   * - 
     - hold fall of D
     - 9 by 9, left out
     - 1,434
     - 11 by 10
     - 3,095
   * - 
     - recovery rise of RESET_B
     - 5 by 8
     - 754
     - 7 by 8
     - 1,260
   * - 
     - removal rise of RESET_B
     - 6 by 7
     - 753
     - 7 by 8
     - 1,209
   * - 
     - pulse width of CLK high
     - 7, left out
     - 241
     - 8
     - 269
   * - 
     - pulse width of CLK low
     - 6
     - 200
     - 7
     - 231
   * - 
     - pulse width of RESET_B low
     - 7
     - 478
     - 7
     - 479
   * - 
     - all of the cell's constraints and pulse widths
     - 
     - 7,656
     - 
     - 16,973
   * - sg13g2_dfrbp_2
     - setup rise of D
     - 6 by 8
     - 913
     - 7 by 9
     - 1,509
   * - 
     - setup fall of D
     - 7 by 8
     - 1,019
     - 10 by 13
     - 4,311
   * - 
     - hold rise of D
     - 10 by 9, left out
     - 1,421
     - 13 by 13
     - 5,799
   * - 
     - hold fall of D
     - 9 by 10
     - 1,573
     - 12 by 10
     - 3,733
   * - 
     - recovery rise of RESET_B
     - 6 by 9
     - 996
     - 7 by 8
     - 1,260
   * - 
     - removal rise of RESET_B
     - 6 by 7
     - 753
     - 7 by 8
     - 1,244
   * - 
     - pulse width of CLK high
     - 7, left out
     - 236
     - 8
     - 266
   * - 
     - pulse width of CLK low
     - 6, left out
     - 199
     - 7
     - 231
   * - 
     - pulse width of RESET_B low
     - 7
     - 477
     - 7
     - 483
   * - 
     - all of the cell's constraints and pulse widths
     - 
     - 7,587
     - 
     - 18,836
   * - sg13g2_dlhq_1
     - setup rise of D
     - 6 by 6
     - 698
     - 7 by 7
     - 888
   * - 
     - setup fall of D
     - 11 by 10
     - 1,792
     - 11 by 12
     - 3,864
   * - 
     - hold rise of D
     - 7 by 8, left out
     - 1,037
     - 7 by 7
     - 865
   * - 
     - hold fall of D
     - 11 by 9
     - 1,645
     - 11 by 11
     - 3,745
   * - 
     - pulse width of GATE high
     - 7
     - 239
     - 8
     - 269
   * - 
     - all of the cell's constraints and pulse widths
     - 
     - 5,411
     - 
     - 9,631
   * - sg13g2_dllrq_1
     - setup rise of D
     - 9 by 12, left out
     - 1,704
     - 11 by 12
     - 4,250
   * - 
     - setup fall of D
     - 6 by 6
     - 696
     - 7 by 7
     - 880
   * - 
     - hold rise of D
     - 8 by 12, left out
     - 1,567
     - 12 by 11
     - 3,867
   * - 
     - hold fall of D
     - 7 by 8
     - 1,064
     - 7 by 7
     - 863
   * - 
     - recovery rise of RESET_B
     - 8 by 10, left out
     - 1,425
     - 7 by 9
     - 1,417
   * - 
     - removal rise of RESET_B
     - 9 by 10, left out
     - 1,588
     - 7 by 7
     - 911
   * - 
     - pulse width of GATE_N low
     - 6, left out
     - 202
     - 8
     - 267
   * - 
     - pulse width of RESET_B low
     - 7
     - 476
     - 7
     - 466
   * - 
     - all of the cell's constraints and pulse widths
     - 
     - 8,722
     - 
     - 12,921
   * - all four cells
     - 
     - 
     - 29,376
     - 
     - 58,361

No table is left out any more. The hold of D rising on both reset flip-flops spent the count on both axes, 13 by 13 points in 5,373 and 5,799 runs, and then held the full bound at every check, so it is written with some cells between half the bound and the bound. Every other table stopped short of the count. A 7 by 7 table that held at once took 860 to 910 runs, 49 searches on the grid and four checks in each of its 36 cells, most of the checks three runs each. All four cells took 58,361 runs against 29,376 before, twice as many, and the constraints and pulse widths of sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhq_1 and sg13g2_dllrq_1 took 16,973, 18,836, 9,631 and 12,921 runs in 8,217, 9,737, 2,287 and 3,046 s of the shared machine.

We chose a count of 13 points per axis, the kit's seven and six more, which bounds the grid of a table at 169 searches. At that count a hold table cost about six times a table that holds at once.

21 December 2026, checks at thirds against quarters
---------------------------------------------------

This run used a copy of the code outside the repository, so its commit is not recorded, and it had 2 workers. We measured the checks at thirds, as first proposed, against ours at quarters on one table, the setup of D falling on sg13g2_dlhq_1, which refined more than most. The copy with checks at thirds refined that table to 12 by 13 points in 4,826 runs, where quarters took it to 11 by 12 in 3,864. A draw of 30 points of that table with seed 20261221 found the same worst point for both, 0.46 of the bound, and a median of 0.084 of the bound at thirds and 0.100 at quarters. Quarters cost a fifth fewer runs here and hold the table as well, and checks at thirds would sit on the bench's points (design review G1).

21 December 2026, the off-grid draw with seed 20261221
------------------------------------------------------

The commit of these draws is not recorded, and each cell had 2 workers. ``wisket study offgrid --cell CELL --seed 20261221 --per-table 7`` ran on the library before the refinement by a count of points, while that refinement went on, and on the library that it wrote once it was written.

.. list-table::
   :header-rows: 1

   * - Cell
     - Points before
     - Misses before
     - Worst before
     - Points now
     - Misses now
     - Worst now
     - Runs now
   * - sg13g2_dfrbp_1
     - 42 in 6 tables
     - 1
     - 1.39
     - 63 in 9 tables
     - 0
     - 0.33
     - 1,041
   * - sg13g2_dfrbp_2
     - 42 in 6 tables
     - 2
     - 1.35
     - 63 in 9 tables
     - 0
     - 0.66
     - 1,039
   * - sg13g2_dlhq_1
     - 28 in 4 tables
     - 0
     - 0.82
     - 35 in 5 tables
     - 0
     - 0.33
     - 523
   * - sg13g2_dllrq_1
     - 21 in 3 tables
     - 0
     - 0.68
     - 56 in 8 tables
     - 0
     - 0.52
     - 935
   * - all four
     - 133
     - 3
     - 1.39
     - 217
     - 0
     - 0.66
     - 3,538

Before, all three misses lay in the removal of RESET_B at fast slews of both pins, 1.39 of the bound on sg13g2_dfrbp_1 at a 24.1 ps RESET_B slew and an 81.9 ps CLK slew, and 1.35 and 1.04 on sg13g2_dfrbp_2 at 24.3 and 69.7 ps and at 113 and 136 ps. That is the same place as the point of design review C6, which now holds at 0.08 of the bound (tests/test_held_points.py). On the committed library the draw holds 31 tables, the 12 that were left out among them, and none of its 217 points misses. The worst is the hold of D rising on sg13g2_dfrbp_2 at 0.66 of the bound, at a 150 ps D slew and a 60.2 ps CLK slew, table -38.79 ps against -37.47 ps. The median fell from 0.19 to 0.11 of the bound, and the points over half the bound from 19 of 133 to 5 of 217. The draw that found C6 used another seed and is not repeated here.

21 December 2026, CI at 17db20d on six cores
--------------------------------------------

This run was at commit 17db20d on six cores, held there with taskset, and its workers are not recorded. ``.ci/run`` on a fresh clone with an empty HOME ended SIGNOFF OPEN with rc 0 in 1,206 s, open only on sg13g2_sdfbbp_1, which is not in the Liberty yet. pytest took 708 s, the CI sample 200 s on the new index of its setup table, 7 by 8, and signoff's arcs check passed 161 of 161 items, 12 more than before for the tables that came back. The four constraint benches now run 93 points and 1,553 runs, where they ran 57 points and 1,010 runs, and gave error ratios of 0.847 on sg13g2_dfrbp_1, 0.791 on sg13g2_dfrbp_2, 0.377 on sg13g2_dlhq_1 and 0.499 on sg13g2_dllrq_1. The worst of them, on both reset flip-flops, is the hold of D rising at a 31.6 ps D slew and a 70.6 ps CLK slew, the bench's point in the first cell, 1.7 ps and 1.6 ps off a hold near zero, where the 2 ps floor of the bound rules. On two cores alone, ``signoff run signoff/wisket.toml --only spec`` under taskset took 585 s at the same commit, and 560 s while the CI run above used the other six cores. That is past the 6 minutes that the benches are held to, because of the 36 points that the returned tables add, and signoff/pending holds it open as unmet:constraint_bench_two_cores.

21 December 2026, the refinement by count of sg13g2_sdfbbp_1
------------------------------------------------------------

This run was at commit a03ba29 with 7 workers, and a one-core probe beside it. The refinement by a count of points, described in wisket design as built (Points between the grid), was run on sg13g2_sdfbbp_1 by ``wisket characterize --corner tt --cells sg13g2_sdfbbp_1 --grids lib/wisket_tt.lib --build build/sdf`` from 05:23 UTC. It finished the delay grids and the pulse width tables below. Its 16 two-dimensional constraint tables ran side by side from 05:59 and none of them had finished when we stopped the run at 09:29 UTC, 3.5 hours later, to free the cores for CI before the session ended. A table was kept only once finished, so none of their runs was kept (design review K3). Each refined table is now kept after every round, and the next run goes on from there.

.. list-table::
   :header-rows: 1

   * - Table
     - Final index
     - ngspice runs
     - 7 workers (s)
   * - outputs from CLK
     - 7 by 8
     - 1,116
     - 400
   * - outputs from RESET_B
     - 7 by 8
     - 1,116
     - 234
   * - outputs from SET_B, both outputs left out
     - 13 by 13
     - 5,140
     - 1,002
   * - pulse width of CLK high
     - 8
     - 268
     - 3,350
   * - pulse width of SET_B low
     - 8
     - 542
     - 3,552
   * - pulse width of CLK low
     - 8
     - 263
     - 3,582
   * - pulse width of RESET_B low
     - 8
     - 540
     - 3,750

The pulse width times are wall times from the start of the constraint step, shared with the 16 tables that ran beside them. All four pulse widths now hold between their points, where the run of 20 December left three out. The grid of SET_B used its 13 points on each axis and still misses in its slew tables, Q_N falling at 2.88 of the bound at a 2.24 ns slew into 7.65 fF and Q rising at 1.32 at a 2.39 ns slew into 1.7 fF. A probe on the same commit ran each side state at four of the points that missed. At 2.24 ns and 7.65 fF the delay of Q_N lies within 0.4 ps over the four states of CLK and D, while its fall slew is 104.8 ps with CLK low and 88.5 ps with CLK high. The state with the slowest delay flips between neighbouring points, so the table jumps between the two slews and no count of points makes it hold. That is design review W6, and the rule for side states changed before the cell went in, as described in wisket design as built (Worst over side states).

21 December 2026, the fill of four cells under the worst over side states
-------------------------------------------------------------------------

This run was at commit 2f9d592 with 2 workers, beside the run of sg13g2_sdfbbp_1 on 8 more. ``wisket characterize --corner tt --grids lib/wisket_tt.lib --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 --build build/regen`` filled the four cells again on their committed index under the worst over side states, and ``wisket liberty`` with the same cells wrote lib/wisket_tt.lib and lib/sample from it. The cells took 5,568, 5,756, 3,246 and 4,824 runs in 2,998, 2,797, 528 and 897 s. Every delay, and every table of an arc with no side states, came out the same to the last digit. Constraint and pulse width tables moved by at most 0.44 ps, within the 0.5 ps of a search.

Only the slews and energies of the clear and preset arcs moved, and each only upwards. The table lists the largest move of each of their slew tables and the two largest moves of energy. The other energies of RESET_B to the outputs moved by up to 6.3 fJ.

.. list-table::
   :header-rows: 1

   * - Cell
     - Table
     - Largest move
     - Entry before and after
   * - sg13g2_dfrbp_1
     - RESET_B to Q_N rise_transition
     - 10.3 ps
     - 68.5 to 78.8 ps
   * - sg13g2_dfrbp_1
     - RESET_B to Q fall_transition
     - 2.3 ps
     - 15.7 to 18.0 ps
   * - sg13g2_dfrbp_2
     - RESET_B to Q_N rise_transition
     - 12.1 ps
     - 111.2 to 123.3 ps
   * - sg13g2_dfrbp_2
     - RESET_B to Q fall_transition
     - 3.0 ps
     - 17.9 to 21.0 ps
   * - sg13g2_dllrq_1
     - RESET_B to Q fall_transition
     - 15.4 ps
     - 205.6 to 221.0 ps
   * - sg13g2_dfrbp_2
     - RESET_B to Q_N rise_power
     - 14.9 fJ
     - 30.1 to 45.0 fJ
   * - sg13g2_dllrq_1
     - RESET_B to Q fall_power
     - 7.6 fJ
     - 9.5 to 17.0 fJ

21 December 2026, sg13g2_sdfbbp_1 under the worst over side states
------------------------------------------------------------------

This run was at commit 2f9d592 with 8 workers, from 10:34 UTC. The run of sg13g2_sdfbbp_1 under the worst over side states, ``wisket characterize --corner tt --cells sg13g2_sdfbbp_1 --grids lib/wisket_tt.lib --build build/sdf``, refined its delay grids afresh, and all three now hold. The outputs from CLK took 7 by 8 points and 1,116 runs in 287 s, those from RESET_B 7 by 8 points and 1,116 runs in 208 s. The outputs from SET_B took 9 by 10 points and 2,292 runs in 409 s, where the slowest-delay rule had taken 13 by 13 points and 5,140 runs and still left both SET_B arcs out. Its four pulse widths hold at 8 points each, with 268, 263, 540 and 542 runs for CLK high, CLK low, RESET_B low and SET_B low. By 14:25 UTC two of its 16 constraint tables had finished with no miss, the setup of D rising at 7 by 9 points in 1,531 runs and the setup of SCD rising at 7 by 8 points in 1,259 runs, about 9,800 s after the constraint step began. The other 14 had kept their first fill of 7 by 7 points, in 436 to 484 runs each and about 1,030 to 1,060 for the four tables of SCE, and were in their second round. By 14:52 UTC the hold of SCD rising had finished too, at 7 by 8 points in 1,209 runs with no miss. The run goes on past this session.

21 December 2026, sg13g2_sdfbbp_1 in the Liberty at a86fc1a
-----------------------------------------------------------

The fill was at commit a86fc1a with 3 workers, beside the refinement on 8, and the commit and workers of the check of the library before it are not recorded. The 16 setup, hold, recovery and removal tables of the refinement were still being refined, so sg13g2_sdfbbp_1 entered the Liberty without them, and each of them stood in signoff/pending under its left_out row (design review P7). A library written from the finished tables of the refined run, with the pin capacitance, leakage and clear and preset runs of the cell made on top of them, passed signoff's liberty, logic, arcs and reference checks with 215 of 215 arcs items and 8 of 8 logic items, where the library without the cell had 161 and 6. ``wisket characterize --corner tt --cells sg13g2_sdfbbp_1 --grids`` on that library, with ``--build build/sdfpart``, then filled the cell again on the refined index. It took 224, 224 and 360 runs for the outputs from CLK, RESET_B and SET_B in 173, 122 and 168 s, 547 runs for the four pulse widths in 378 s and 46 runs for the pin capacitances, leakage and clear and preset. Every table came out the same as in the refined run but one entry of the RESET_B low pulse width, 0.25 ps lower. ``wisket liberty`` with all five cells, on the four results of the fill of the four cells under the worst over side states and this one, wrote the committed lib/wisket_tt.lib.

21 December 2026, the constraint bench of sg13g2_sdfbbp_1
---------------------------------------------------------

The commit of this run is not recorded, and it had 2 workers beside the refinement of sg13g2_sdfbbp_1. The constraint bench of sg13g2_sdfbbp_1 came into CI as the spec row constraint_between_sg13g2_sdfbbp_1, over the four pulse widths until the other tables come. ``wisket bench constraints --cell sg13g2_sdfbbp_1 --corner tt`` took 12 points and 276 runs in 403 s and gave an error ratio of 0.301, worst on the CLK high pulse width at a 31.6 ps slew, table 101.99 ps against 100.48 ps.

21 December 2026, CI at 8bc8521
-------------------------------

This run was at commit 8bc8521 on the 8 cores of this machine, which the refinement of sg13g2_sdfbbp_1 was using too, and its workers are not recorded. ``.ci/run`` on a fresh clone with an empty HOME ended rc 0 in 1,170 s. pytest passed 491 tests in 612 s, with the two that had waited for the cell, the clear and preset together and the link of the direct instances, among them. ``signoff run`` ended SIGNOFF PASS, with 215 of 215 arcs items, 8 of 8 logic items and 5 of 5 spec rows, the five constraint benches in 318 s. signoff/pending still holds the 16 tables of sg13g2_sdfbbp_1 and the parts of the design not built yet. We have not measured CI on two cores with the cell in.

21 December 2026, CI on two cores at 2112786
--------------------------------------------

This run was at commit 2112786 on cores 0 and 1, held there with taskset, and its workers are not recorded. We ran ``.ci/run`` on a fresh clone from 13:53 UTC with an empty HOME, with sg13g2_sdfbbp_1 now in the Liberty and five constraint benches. The refinement of that cell went on meanwhile on the other six cores, held there with taskset. It ended with rc 0 and SIGNOFF PASS in 1,853 s, within the hour that CI is held to and 53 s past the 1,800 s target in the table under 21 December 2026, CI on two cores at d0983ab. The CI sample's time is about the span from the end of pytest to the sample's file. ``signoff run`` took about 811 s, its arcs and spec checks side by side. The arcs check grew with the 54 items of the new cell and the logic check with its two outputs, and the spec rows took 805 s for the five benches, against the 360 s that they are held to (unmet:constraint_bench_two_cores). pytest grew by 284 s, and we have not split that growth by test.

21 December 2026, CI on two cores at d0983ab
--------------------------------------------

This run was at commit d0983ab on cores 0 and 1, held there with taskset, and its workers are not recorded, nor are those of the CI run of commit 965683c that went on meanwhile on the other six cores. We ran ``.ci/run`` on a fresh clone from 17:40 UTC with an empty HOME, with the coupled nets in. It ended with rc 0 and SIGNOFF PASS in 1,549 s, within the hour and the 1,800 s target, with 586 tests passed. The nets add little. Their 95 tests take about 7 s of pytest on two cores, ``wisket check nets`` 8 s, most of it in 96 OpenSTA runs, and the two faults 18 s of signoff. ``signoff run`` took 678 s in all, and the five constraint benches 661 s of it, still past their 360 s (unmet:constraint_bench_two_cores). The step times come from the log and from the times of the files that each step wrote. The 8-core run of 965683c ended with rc 0 and SIGNOFF PASS in 1,001 s, its pytest 542 s of it.

The table holds the step times of the runs on two cores at 813ce4a, 6b92dff, 2112786 and this commit, with the target of each step.

.. list-table::
   :header-rows: 1

   * - Step
     - 813ce4a (s)
     - 6b92dff (s)
     - 2112786 (s)
     - d0983ab (s)
     - Target (s)
   * - virtual environment and ``signoff extract``
     - 
     - 22
     - 36
     - 30
     - 
   * - pytest
     - 242
     - 390
     - 674
     - 558
     - 
   * - the net check
     - 
     - 
     - 
     - 8
     - 
   * - the CI sample
     - 1,540
     - 192
     - 320
     - 269
     - 
   * - signoff logic check
     - 128
     - 167
     - 349
     - 266
     - 
   * - signoff arcs check
     - 603
     - 211
     - 815
     - 645
     - 
   * - signoff spec rows, the constraint benches
     - 801
     - 289
     - 805
     - 661
     - 360
   * - signoff faults, the two faults of the net writer
     - 
     - 
     - 
     - 18
     - 
   * - the whole of ``.ci/run``
     - 2,623
     - 894
     - 1,853
     - 1,549
     - 1,800

21 December 2026, the probes of the path decks
----------------------------------------------

Neither the commit nor the workers of these probes are recorded. An ideal clock reaches its pins with no slew at all, whatever the port's input transition, and the launching arc of metal2_min_whole came out 40.6 ps fast that way (design review N10). Step windows in the path decks saved 7 to 15% of the time points and moved no figure by more than 0.09 ps. The aggressor left its level while the victim switched by 0.12 to 0.56 V on these cases (design review N13). A run took 3.6 to 5.6 s on one core, about half of it in the resting states. A driver into a lumped load with Q_N open was slower than with Q_N loaded alike, by 17.2 ps rising and 10.2 ps falling on sg13g2_dfrbp_2 into 72.7 fF, and by 6.4 to 6.6 ps rising and 3.0 to 3.6 ps falling on sg13g2_dfrbp_1 and sg13g2_sdfbbp_1 (design review N12).

21 December 2026, reference runs over whole tables
--------------------------------------------------

These runs were at commit 4fff51a, which commits the list that they wrote, with 6 workers on cores 0, 1 and 4 to 7. ``wisket study references --cell CELL --workers 6 --write`` ran the reference at all 49 points of each setup, hold, recovery and removal table of sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_sdfbbp_1, 294, 294 and 784 points in 22, 21 and 93 s, and wrote models/shared_references_tt.json. The table gives the widest spread of the reference delays over the constrained slews in any column of each table. A table shares where it is 0.1 ps or less, and a removal table, whose references carry only a reach, always shares.

.. list-table::
   :header-rows: 1

   * - Table
     - sg13g2_dfrbp_1 (ps)
     - sg13g2_dfrbp_2 (ps)
     - sg13g2_sdfbbp_1 (ps)
   * - setup rise of D
     - 0.0718, shares
     - 0.0873, shares
     - 0.1359
   * - setup fall of D
     - 0.4104
     - 0.5137
     - 0.1717
   * - hold rise of D
     - 0.1230
     - 0.2011
     - 0.2023
   * - hold fall of D
     - 0.0891, shares
     - 0.1054
     - 0.1656
   * - recovery rise of RESET_B
     - 0.0624, shares
     - 0.0838, shares
     - 0.1286
   * - removal rise of RESET_B
     - shares
     - shares
     - shares

On sg13g2_sdfbbp_1 the tables of SCD spread 0.1191 to 0.2010 ps, those of SCE, in both scan states, 0.1339 to 0.2028 ps, the recovery of SET_B 0.3797 ps, and the removal of SET_B shares. The rule at the ends alone, references at the fastest and slowest constrained slew agreeing within 0.1 ps, would have shared one column of the hold of D falling on sg13g2_dfrbp_2, at the 18.6 ps clock, in which a slew lay 0.1054 ps from the shared delay. The same study at commit a084759 gave the same spreads. Before that commit, with each reference stepping finely 0.25 ns past every edge's 80% point, the rule at the ends alone would have shared two columns of SCE in the second scan state at the 18.6 ps clock, with slews 0.1111 and 0.1078 ps off, and no column of sg13g2_dfrbp_2. That earlier state was not committed.

21 December 2026, the answers of the reference runs
---------------------------------------------------

This probe was at commit 4fff51a with one worker on one core. It ran the references of the setup of D rising and falling and the removal of RESET_B at each of the seven slews of the index, pin and clock at the same slew, on sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_sdfbbp_1, and read how long after its 50% crossing each answered edge held an output off its rails. None ran twice. Q of sg13g2_sdfbbp_1 answered 0.299 ns after the clock's 50% crossing at 18.6 ps, 0.406 ns at 0.3294 ns and 0.465 ns at 0.6408 ns, which is the latest answer that the clock's 80% point does not hold already. At 1.263 and 2.507 ns it answered 0.543 and 0.644 ns after it, before the 80% point. The latest answers of sg13g2_dfrbp_1 and sg13g2_dfrbp_2 that the 80% point does not hold were 0.274 ns at 0.3294 ns and 0.379 ns at 0.6408 ns.

21 December 2026, the cost of a reset
-------------------------------------

This probe was at commit 4fff51a with one worker on one core. It timed 20 resets and 20 alters of the sources and loads on the loaded deck of each cell, in CPU time. A reset took 0.046 s at the median on sg13g2_dfrbp_1, 0.043 to 0.050 s, and 0.066 s on sg13g2_sdfbbp_1, 0.065 to 0.070 s. An alter of a PWL source and a load took 0.02 ms.

21 December 2026, the trials of both cells against 5ac7e89
----------------------------------------------------------

This run was at commit 4fff51a, set against the code of 5ac7e89, with one worker pinned to one core for each cell, core 3 for sg13g2_sdfbbp_1 and core 2 for sg13g2_dfrbp_1. The other cores ran the studies above meanwhile. ``wisket study trials --cell CELL --list FILE`` wrote the fixed list of 48 trials of each cell, and ``farm-bench -n 5 --pin CORE`` ran in turn ``wisket study trials --cell CELL --workers 1`` and the replay below of the same list on a worktree of 5ac7e89, five times each. The replay runs each search's reference first and takes its latest delay for the other two, as the study does, with the step windows of 5ac7e89.

.. code-block:: python

   import json
   import sys

   from wisket import constraints, kit
   from wisket.cells import cell_kind
   from wisket.pool import local_session
   from wisket.stimulus import ramp_time

   listing, extracted, folder = sys.argv[1:4]
   local_session(folder)
   vdd = kit.CORNERS["tt"].vdd
   for search in json.load(open(listing)):
       latest = None
       for trial in search:
           kind, cell, ramp = cell_kind(trial["cell"]), trial["cell"], ramp_time(trial["slew"])
           netlist = f"{extracted}/{cell}.spice"
           if trial["check"] == "pulse":
               passed, delay, _ = constraints.pulse_trial(kind, cell, "tt", netlist, trial["pin"], trial["edge"],
                                                          trial["offset"], ramp, 0, vdd, latest)
           else:
               passed, delay, _ = constraints.constraint_trial(kind, cell, "tt", netlist, trial["check"],
                                                               trial["edge"], trial["offset"], ramp, ramp, vdd,
                                                               trial["pin"], None, latest)
           if trial["role"] == "reference":
               latest = None if delay is None else constraints.PUSHOUT.latest(delay)
           wanted = trial["check"] != "removal" if trial["role"] == "reference" else trial["role"] == "pass"
           if passed != wanted:
               sys.exit(f"{trial} gave {passed}")

Every trial of both codes landed on its side of its edge.

.. list-table::
   :header-rows: 1

   * - Cell
     - 5ac7e89, CPU s
     - 4fff51a, CPU s
     - ratio
   * - sg13g2_sdfbbp_1
     - 47.45
     - 24.16
     - 0.509
   * - sg13g2_dfrbp_1
     - 20.20
     - 17.70
     - 0.893

The figures are the medians of the whole processes, with their start and their deck load. Run once more back to back on core 3, with each trial timed alone, the trials of sg13g2_sdfbbp_1 at 18.6 ps took 19.63 s on 5ac7e89, where 21 of the 24 ran twice, and 6.76 s now, where one did. At 2.507 ns they took 26.83 s, where 6 ran twice, and 16.32 s now, where none did. That is 46.46 s against 23.08 s in all, 0.497. The trials that ran once on both codes gain only the reset and the quiet edges, and half of the list lies at the slowest slew, whose ramps of 4.18 ns take most of their fine steps inside the 20% to 80% band. The repair asked for at most half on the list as a whole, and the whole processes missed it by 0.009, which signoff/pending holds open as unmet:trial_cost_sg13g2_sdfbbp_1.

21 December 2026, the fixed points and benches against 6ba9d5f
---------------------------------------------------------------

These runs were at commit 4fff51a against 6ba9d5f. The older code ran with 3 workers on cores 0 to 2 and 4fff51a with 2 workers on two other cores. The 18 fixed points of tests/test_stability.py ran under the windows on both codes. Their delays and slews moved by at most 2e-22 s. Ten of their twelve searched edges came out the same, the hold of D rising at 2.507 ns moved by 0.25 ps and the CLK high pulse width at 2.507 ns by 0.50 ps, one step of the search, within the 0.5 ps that the edges are held to. ``wisket bench constraints`` for the five cells gave the same error ratios on both codes to the fourth digit, 0.8469, 0.7774, 0.3958, 0.4987 and 0.3009 for sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhq_1, sg13g2_dllrq_1 and sg13g2_sdfbbp_1.

21 December 2026, CI on two cores at 4fff51a
--------------------------------------------

This run was at commit 4fff51a on cores 0 and 1, held there with taskset, with the pools' own count of workers, two. We ran ``.ci/run`` on a fresh clone from 22:43 UTC with an empty HOME, while the runs against 6ba9d5f above went on on four of the other cores and the trials against 5ac7e89 on two more. It ended with rc 0 and SIGNOFF PASS in 729 s, with 851 tests passed, the net check holding 24 of 24 cases and the five constraint benches within the spec check's 285 s, side by side with the logic and arcs checks. The step times come from the log and from the times of the files that each step wrote. The CI sample's setup of D rising took 465 runs, two of which ran again with fine steps, and its CLK low pulse width 78 runs. The same run at commit a084759, before each edge took its own reach, ended with rc 0 and SIGNOFF PASS in 762 s, with 837 tests passed in 283 s and the spec check in 306 s.

.. list-table::
   :header-rows: 1

   * - Step
     - d0983ab (s)
     - 4fff51a (s)
     - Target (s)
   * - virtual environment and ``signoff extract``
     - 30
     - 19
     - 
   * - pytest
     - 558
     - 282
     - 
   * - the net check
     - 8
     - 7
     - 
   * - the CI sample
     - 269
     - 105
     - 
   * - signoff logic check
     - 266
     - 128
     - 
   * - signoff arcs check
     - 645
     - 300
     - 
   * - signoff spec rows, the constraint benches and the paths bench
     - 661
     - 285
     - 360
   * - signoff faults, the two faults of the net writer
     - 18
     - 15
     - 
   * - the whole of ``.ci/run``
     - 1,549
     - 729
     - 1,800

22 December 2026, the reduced nets as OpenSTA reads them
--------------------------------------------------------

These runs were on this machine's 8 cores. At commit ecc1fde, where sta/paths.tcl had stopped setting the rising pi onto the other edges and net_pi.spef still held \*R_NET, ``wisket bench paths --corner tt`` ended with rc 1 on the first case, metal2_min_far, because OpenSTA held no pi for the victim's rising edge at min. ``signoff run signoff/wisket.toml --only spec`` on a fresh clone of ecc1fde gave path_delay no value, and the run ended SIGNOFF FAIL.

At commit 0f10982, which writes each line as a \*D_NET, ``wisket bench paths --corner tt`` gave delay_error_pct = 5.7992 over the 52 path edges of its five cases in 13 s, worst at GATE_N falling at the third receiver of metal3_min_far with the aggressor held at 1. ``wisket study paths --workers 8`` timed the 24 cases under all five sessions against both levels in 53 s from 15:39 UTC and wrote the 960 rows of build/report/paths.csv, which wisket results (Whole timed paths) gives. Its lumped_cap and arnoldi rows give the same worst and median figures as the run at 5704570, since their files did not change. Under dmp_ceff_elmore the path errors run from 4.87% fast to 9.02% slow, the falling edges from 4.77% fast to 9.02% slow, with 1.98% at the median. GATE_N falling at metal4_min_whole's receiver held at 0 came out at 432.1 ps against 453.7 ps, 4.77% fast. At the same commit, OpenSTA's load on each driver of the 24 cases, read with sta/net_load.tcl, came within 3.7e-6 of net_c1.spef's on net_pi.spef.

22 December 2026, the starts of the latch searches
-------------------------------------------------

These probes ran on this machine's 8 cores, through a script outside the repository that calls ``latch_constraint`` and ``latch_pulse_width`` in a pool of 8 workers, each search over its whole bracket to 0.5 ps. At commit 0bef378 they searched every setup, hold, recovery and removal of both latches at 18.6 ps and at 2.507 ns on both pins, from each start alone and from all three. The same searches on 2e19c1a, whose trials start from the operating point, gave every edge of the idle start to the hundredth of a picosecond. Each latch pulse width at the same two slews came out the same on 2e19c1a and on a draft with 0bef378's pulse trials, to the hundredth of a picosecond.

.. list-table:: Latch edges from each start (ps), and the runs of one start and of all three
   :header-rows: 1

   * - Cell
     - Check
     - Slews (ns)
     - idle
     - passed
     - reopened
     - all three
     - Runs of one, of three
   * - sg13g2_dlhq_1
     - setup of D falling
     - 0.0186
     - 36.66
     - 33.28
     - 35.74
     - 36.66
     - 14, 18
   * - sg13g2_dlhq_1
     - setup of D falling
     - 2.5074
     - -43.46
     - -51.34
     - -51.34
     - -43.46
     - 17, 21
   * - sg13g2_dlhq_1
     - setup of D rising
     - 0.0186
     - 97.36
     - 95.20
     - 95.82
     - 97.36
     - 14, 18
   * - sg13g2_dlhq_1
     - setup of D rising
     - 2.5074
     - 346.23
     - 338.36
     - 338.07
     - 346.23
     - 17, 21
   * - sg13g2_dlhq_1
     - hold of D falling
     - 0.0186
     - -29.89
     - -26.81
     - -28.35
     - -26.81
     - 14, 18
   * - sg13g2_dlhq_1
     - hold of D falling
     - 2.5074
     - 49.30
     - 57.46
     - 57.46
     - 57.46
     - 17, 21
   * - sg13g2_dlhq_1
     - hold of D rising
     - 0.0186
     - -90.58
     - -88.43
     - -89.97
     - -88.43
     - 14, 18
   * - sg13g2_dlhq_1
     - hold of D rising
     - 2.5074
     - -269.52
     - -259.60
     - -261.35
     - -259.60
     - 17, 21
   * - sg13g2_dllrq_1
     - setup of D falling
     - 0.0186
     - 86.27
     - 85.04
     - 85.35
     - 86.27
     - 14, 18
   * - sg13g2_dllrq_1
     - setup of D falling
     - 2.5074
     - 333.40
     - 328.15
     - 328.44
     - 333.40
     - 17, 21
   * - sg13g2_dllrq_1
     - setup of D rising
     - 0.0186
     - 71.17
     - 68.09
     - 73.64
     - 73.63
     - 14, 29
   * - sg13g2_dllrq_1
     - setup of D rising
     - 2.5074
     - 110.84
     - 107.05
     - 108.22
     - 110.84
     - 17, 21
   * - sg13g2_dllrq_1
     - hold of D falling
     - 0.0186
     - -80.11
     - -78.57
     - -79.18
     - -78.57
     - 14, 18
   * - sg13g2_dllrq_1
     - hold of D falling
     - 2.5074
     - -266.31
     - -260.18
     - -260.48
     - -260.18
     - 17, 21
   * - sg13g2_dllrq_1
     - hold of D rising
     - 0.0186
     - -60.08
     - -57.62
     - -61.31
     - -57.62
     - 14, 18
   * - sg13g2_dllrq_1
     - hold of D rising
     - 2.5074
     - -106.17
     - -102.38
     - -103.26
     - -102.38
     - 17, 21
   * - sg13g2_dllrq_1
     - recovery of RESET_B rising
     - 0.0186
     - -35.12
     - -37.90
     - -32.66
     - -32.52
     - 14, 29
   * - sg13g2_dllrq_1
     - recovery of RESET_B rising
     - 2.5074
     - -128.34
     - -128.63
     - -126.88
     - -126.84
     - 17, 35
   * - sg13g2_dllrq_1
     - removal of RESET_B rising
     - 0.0186
     - 53.92
     - 56.69
     - 54.23
     - 56.69
     - 14, 18
   * - sg13g2_dllrq_1
     - removal of RESET_B rising
     - 2.5074
     - 141.18
     - 141.47
     - 139.72
     - 141.47
     - 17, 21

At 8903f86, with net9 of sg13g2_dlhq_1 read as a probe, one passing hold trial of D falling at 96.6 ps from each start put it at +0.05 V from idle, -0.20 V from passed and +0.32 V from reopened as the closing ramp began.

A draft with the passed start alone searched the hold of D falling of sg13g2_dlhq_1 with its ready time 0.9, 2.0 and 6.7 ns after the passing edge. At 2.196 ns on both pins it gave 48.10, 47.84 and 47.32 ps, and at 96.6 ps -26.38, -26.75 and -27.13 ps, so the sooner a trial follows the passed bit, the longer the hold. At 9dfa767, tests/test_captured_latch.py searched the same hold at 2.196 ns with its ready time 2.0 ns after the passing edge, and gave 47.84 ps against the table's 40.23 ps, 3.18 of the bound, in 17 runs and 9 s.

22 December 2026, the latch constraint tables from three starts
---------------------------------------------------------------

This run was at commit 0bef378, in a worktree of its own, one process per cell with 4 workers each on this machine's 8 cores, and a serial pytest shared the machine for 15 minutes of it. ``wisket characterize --corner tt --cells CELL --grids lib/wisket_tt.lib --refine-searches --build build/CELL`` ran for sg13g2_dlhq_1 and sg13g2_dllrq_1 from 16:57 UTC. It kept the committed index of each delay grid and refined every constraint and pulse width table afresh from the kit's slew index. sg13g2_dlhq_1 took 19,634 runs in 1,588 s and sg13g2_dllrq_1 33,095 runs in 2,833 s. Their constraints and pulse widths took 19,473 and 32,577 runs, where the refinement of 21 December at ec71fb6 took 9,631 and 12,921, and a 7 by 7 table that held at once took 1,633 to 1,660 runs against 860 to 910. No table missed between points, so none is left out. ``wisket liberty --corner tt --cells sg13g2_dlhq_1 sg13g2_dllrq_1 --replace --build build/latches``, on the two results, then wrote both groups again in lib/wisket_tt.lib and kept the other three cells as they were.

Every delay, slew, energy, leakage and pin capacitance of the two cells came out the same to the last digit. The table gives each constraint and pulse width table's size before and after, and how far the new table lies from the old one at the new index points.

.. list-table:: The latch tables against the library before (ps, new less old)
   :header-rows: 1

   * - Cell
     - Table
     - Points before
     - Points after
     - Change
   * - sg13g2_dlhq_1
     - setup_falling D rise_constraint
     - 7 by 7
     - 7 by 7
     - 0.00 to 0.00
   * - sg13g2_dlhq_1
     - setup_falling D fall_constraint
     - 11 by 12
     - 11 by 12
     - -0.44 to 0.44
   * - sg13g2_dlhq_1
     - hold_falling D rise_constraint
     - 7 by 7
     - 7 by 7
     - 2.16 to 9.91
   * - sg13g2_dlhq_1
     - hold_falling D fall_constraint
     - 11 by 11
     - 13 by 11
     - 1.74 to 9.25
   * - sg13g2_dlhq_1
     - min_pulse_width GATE rise_constraint
     - 8
     - 8
     - -0.25 to 0.50
   * - sg13g2_dllrq_1
     - setup_rising D rise_constraint
     - 11 by 12
     - 10 by 11
     - -0.57 to 2.46
   * - sg13g2_dllrq_1
     - setup_rising D fall_constraint
     - 7 by 7
     - 7 by 7
     - 0.00 to 0.00
   * - sg13g2_dllrq_1
     - hold_rising D rise_constraint
     - 12 by 11
     - 12 by 11
     - 1.38 to 4.72
   * - sg13g2_dllrq_1
     - hold_rising D fall_constraint
     - 7 by 7
     - 7 by 7
     - 1.54 to 6.29
   * - sg13g2_dllrq_1
     - min_pulse_width GATE_N fall_constraint
     - 8
     - 8
     - -0.50 to 0.25
   * - sg13g2_dllrq_1
     - recovery_rising RESET_B rise_constraint
     - 7 by 9
     - 8 by 11
     - -4.96 to 7.43
   * - sg13g2_dllrq_1
     - removal_rising RESET_B rise_constraint
     - 7 by 7
     - 8 by 10
     - -2.22 to 7.04
   * - sg13g2_dllrq_1
     - min_pulse_width RESET_B fall_constraint
     - 7
     - 7
     - 0.00 to 0.00

At 8903f86, on the written library, ``wisket bench constraints`` gave error_ratio = 0.3770 for sg13g2_dlhq_1 over 15 points in 274 runs and 13 s, and 0.4987 for sg13g2_dllrq_1 over 24 points in 530 runs and 24 s. Both are worst at a pulse width as before, GATE at 0.0316 ns with the table at 90.37 ps against 88.70 ps, and RESET_B at 0.0446 ns with 91.87 ps against 89.64 ps. In CI at 2e19c1a they gave 0.3958 in 226 runs and 0.4987 in 407 runs. tests/test_captured_latch.py reads 48.08 ps from the new hold_falling fall_constraint table of sg13g2_dlhq_1 at 2.196 ns, against its own search's 47.84 ps.

22 December 2026, CI on two cores at e916b99
--------------------------------------------

This run was at commit e916b99 on cores 0 and 1, held there with taskset, with the pools' own count of workers, two, and nothing else running on the machine. We ran ``.ci/run`` on a fresh clone from 18:15 UTC with an empty HOME. It ended with rc 0 and SIGNOFF PASS in 1,295 s, with 883 tests passed in 511 s and the net check holding 24 of 24 cases. signoff's logic check took 508 s, its arcs check 555 s and its spec check 530 s, side by side. The same commit's ``.ci/run`` on all 8 cores, just before, ended with rc 0 and SIGNOFF PASS in 817 s, with constraint_between_sg13g2_dlhq_1 at 0.377 and constraint_between_sg13g2_dllrq_1 at 0.4987.

Then ``signoff run signoff/wisket.toml --only spec`` ran alone on the same two cores, first on a fresh clone of 2e19c1a set up with ``make build/venv/bin/wisket extract``, then in the clone of e916b99. It took 451 s at 2e19c1a and 585 s at e916b99. The benches run side by side, so each one's time is shared. From its command to its log, sg13g2_dlhq_1 took 70 s on both commits, sg13g2_dllrq_1 121 s and 191 s, sg13g2_dfrbp_1 198 s on both, sg13g2_dfrbp_2 252 s and 365 s and sg13g2_sdfbbp_1 194 s and 269 s.

Undated runs
------------

These runs carry no date in the notes that recorded them.

wisket study layers at 5e084f6
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This run was at commit 5e084f6, and its workers are not recorded. It gave the layer RC table of wisket design as built (Layer RC). Over Metal1 to Metal5 and TopMetal1 at the three corners, Magic's ground capacitance equals ours to 0.01%, and its coupling lies within 6.92% of ours, the largest on Metal3 at ff. It reads the kit's other sources too.

.. list-table:: Metal2 at 0.2 um wide and 0.21 um apart, per um (``wisket study layers`` at 5e084f6)
   :header-rows: 1

   * - Source
     - Coupling to one neighbour (aF)
     - Ground alone (aF)
     - R (ohm)
   * - Magic ngspice(), ours
     - 231.5
     - 73.2
     - 0.440
   * - IHP OpenRCX patterns (libs.tech/librelane/openrcx/IHP_rcx_patterns.rules)
     - 117.6
     - 81.5
     - 0.440
   * - OpenRCX magic rules (ihp-sg13g2.nom.magic.rules)
     - 459.9
     - 104.1
     - 0.444
   * - ITF parallel plate
     - 84.7
     - 
     - 0.440
   * - ITF, Sakurai and Tamaru
     - 115.4
     - 78.6
     - 0.440
   * - tech LEF
     - 
     - 93.0
     - 0.515

The probe library of all five cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Neither the commit nor the workers of this probe are recorded. The probe library of all five cells that came before the full run gave sg13g2_sdfbbp_1 the same agreement in signoff's arcs check as the four cells had in CI at 813ce4a, within 2.4% on energy.
