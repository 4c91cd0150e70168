# Test cases

latches.lib was written for tests/test_synthesis.py as plain text, not by our Liberty writer. It holds sg13g2_dlhq_1 and sg13g2_dllrq_1 with their pins, functions and latch groups, round pin capacitances and no timing, so that the tests map onto a library that holds the latches alone.

set_flop.v was written for tests/test_synthesis.py. Its flop has an active-low asynchronous set, which no cell of ours has, so its mapping must fail.

direct.lib was written for tests/test_synthesis.py as plain text, in the same way as latches.lib. It holds sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 with their pins, functions and flip-flop groups, so that synth/direct_instances.v links against a library of those two cells alone.

wrong_port.v instantiates sg13g2_sdfbbp_1 with its SET_B pin spelled SET, so linking it must fail.

linked_flop.v holds direct instances of both cells and one behavioural flop, which a linked design must not hold, so linking it must fail.

double_driver.v connects the Q outputs of two sg13g2_dfrbp_2 to one net, so Yosys's check of the linked netlist must fail.

missing_data.v feeds a scan flop into a sg13g2_dfrbp_2 whose D is left off, which neither Yosys check notices, so our check of the linked netlist must fail naming the instance stage and its pin D.

offgrid.lib was written for tests/test_offgrid.py as plain text. It holds sg13g2_dfrbp_1 with five of its constraint and pulse width tables, one of them on a narrower index than the others, and one delay table that the draw must pass over.

held_points.toml holds points between the index points of our constraint tables, each with its cell, pin, timing type and table, for tests/test_held_points.py. The first is the point where a random draw of 95 points at commit 02b415c found the removal of RESET_B on sg13g2_dfrbp_1 1.54 of the bound off.

plan.toml is the plan of the coupled net cases. `wisket nets` draws every case of it with its fixed seed and writes each into a folder of its own here, named by layer, spacing and coupled span, such as metal2_min_whole. A folder holds case.toml, net.sp, net.spef, net_c0.spef, net_c1.spef, net_c2.spef, net_pi.spef, top.v and top.sdc, and every file says that `wisket nets` wrote it. net_pi.spef is the reduced net, a pi at each driver and an Elmore delay to each receiver, with the other line held at its driver through the quiet resistance of models/quiet_tt.json. Each line stands there as a small *D_NET that OpenSTA reduces back to that pi and those delays. top.sdc propagates its clocks, so that each launching arc sees the clock port's input transition.

nets/near_stub/case.toml was written for tests/test_nets.py as plain text, not by `wisket nets`. Its Metal2 victim couples over the first half of a 100 um trunk to an aggressor that runs the other way, with one receiver on a 12 um stub, so that the tree, the Elmore delay and the length cap can be worked out by hand. It sits one folder down so that `wisket check nets` never takes it for a case of the plan.

nets/pair.spef was written for tests/test_spef.py as plain text, not by our SPEF writer. It holds a victim and an aggressor of three nodes each with one coupling capacitor, in pF and kohm, and the tests break it one way at a time.

ci.toml lists the five cases that the paths bench runs in CI, one for each of our cells as the victim's driver. Between them they cover Metal2 to Metal5, both spacings, all three coupled spans and receivers on D, CLK, GATE and GATE_N.
