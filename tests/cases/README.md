# Test cases

latches.lib was written for tests/test_synthesis.py as plain text, not by our Liberty writer. It holds sg13g2_dlhq_1 and sg13g2_dllrq_1 with their pins, functions and latch groups, round pin capacitances and no timing, so that the tests map onto a library that holds the latches alone.

set_flop.v was written for tests/test_synthesis.py. Its flop has an active-low asynchronous set, which no cell of ours has, so its mapping must fail.
