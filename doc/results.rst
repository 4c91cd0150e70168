wisket results
==============

Whole timed paths
-----------------

Static timing loads a driver with the net's total capacitance and adds no wire delay. This page shows how far that is from transistor level on the study's coupled nets, next to the reduced nets that wisket writes and OpenSTA's detailed calculator. wisket design as built (Whole timed paths) describes the runs on both sides.

The figures come from one run of ``wisket study paths`` on 22 December 2026 at commit 0f10982, on this machine with 8 workers, in 53 s. It times the 24 cases of tests/cases at tt with lib/wisket_tt.lib. Each path runs from the launching clock pin of the victim's driver to one receiving pin, rising and falling, and each is run at transistor level twice, with the quiet aggressor held at 0 by its own driver and then at 1. That makes 96 path edges at each level. The error is OpenSTA's path delay less ngspice's, over ngspice's. build/report/paths.csv holds every row. The run does not commit it.

.. list-table::
   :header-rows: 1

   * - Calculator
     - SPEF
     - Worst, held at 0
     - Median, held at 0
     - Worst, held at 1
     - Median, held at 1
   * - lumped_cap
     - net_c1.spef
     - 13.36%
     - 5.31%
     - 26.29%
     - 8.51%
   * - dmp_ceff_elmore
     - net_pi.spef
     - 4.87%
     - 1.26%
     - 9.02%
     - 2.82%
   * - arnoldi
     - net_c0.spef
     - 48.32%
     - 21.92%
     - 46.15%
     - 18.43%
   * - arnoldi
     - net_c1.spef
     - 13.84%
     - 5.79%
     - 27.45%
     - 9.10%
   * - arnoldi
     - net_c2.spef
     - 71.06%
     - 36.44%
     - 93.70%
     - 40.60%

The lumped load is the claim under study, and it is pessimistic almost everywhere. Over both levels its paths run from 2.77% fast to 26.29% slow against transistor level, with a median error of 6.45%. The worst is D falling at the first receiver of metal5_min_far with the aggressor held high, 595.2 ps against 471.3 ps. Its output slews miss by 5.7% at the median and by 41.0% at worst. The detailed line with its coupling grounded once, under arnoldi, does no better. It adds the wire's delay, but a neighbour that its own driver holds is no ground, and the switching line drags it part of the way. Grounding the coupling at 0 or at 2 brackets the truth and misses it by far more.

Our reduced nets put the held neighbour behind the pi's resistance. OpenSTA reads them with read_spef and nothing else, and reduces each on both edges at min and at max. dmp_ceff_elmore on them lands between 4.87% fast and 9.02% slow, with a median error of 1.98% over both levels, and the falling edges do as well as the rising ones, from 4.77% fast to 9.02% slow. The worst is GATE_N falling at the third receiver of metal3_min_whole with the aggressor held high, 319.0 ps against 292.6 ps. The output slews miss by 7.9% at the median and 22.1% at worst. A neighbour held low is held harder, so the errors held low are about half those held high. The reduced net takes the mean of the two holding resistances, because a timer does not know the level (design review N14). Part of every error is the driver's Q_N, which our tables load as much as Q while it drives nothing in a path (design review N12).

The paths bench runs five of these cases in every CI run and holds the worst of their 52 path edges under dmp_ceff_elmore on net_pi.spef to 10%, as the spec row path_delay.
