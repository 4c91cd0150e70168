# Test bugs

Each patch here is a deliberate bug in our code, which a test applies to a copy of the wisket package and never to the product. The test runs the copy in a process of its own, with the copy first on PYTHONPATH. The first two show that the bug gives what the fix removed, and the other fourteen that the test which guards against the bug fails on the copy. The last two are planted by signoff instead, as [[fault]] entries of signoff/wisket.toml, and `wisket check nets` must fail on the nets of the copy.

| patch | bug | test |
|---|---|---|
| stop_rounded.patch | the stop time rounded to 9 digits, every alterparam value to 12, and a step cap of the round nominal step, as before the fix of Design review row P6 | tests/test_history.py, where the RESET_B low pulse trial that voided the full run of sg13g2_sdfbbp_1 voids on the copy and runs through on the product |
| round_cap.patch | every number in full but a step cap of the round nominal step, the first fix tried for P6 | tests/test_history.py, where the short end of the slowest setup search of the constraint bench of sg13g2_dfrbp_1 voids on the copy and fails as a trial on the product |
| input_energy_late.patch | the energy window of each input edge starts 50 ps after its ramp begins, Design review row F5 | tests/test_faults.py, where the input energy test of tests/test_benches.py fails on the copy |
| clear_rising_as_falling.patch | a clear or preset arc times the output that rises as falling, row F6 | tests/test_faults.py, with the clear arc test of tests/test_benches.py |
| removal_rail_divided.patch | a removal trial divides VDD by the forced bit, row F7 | tests/test_faults.py, with the removal trial test of tests/test_constraints.py |
| latch_store_before_zero.patch | the store pulse of the latch pin capacitance bench starts before time 0, row F8 | tests/test_faults.py, with the latch pin capacitance test of tests/test_pin_capacitance.py |
| header_without_output_rise.patch | the header writes output_threshold_pct_fall twice and output_threshold_pct_rise never, row F9 | tests/test_faults.py, with the header test of tests/test_liberty.py |
| preset_as_clear.patch | the preset arc runs the clear arc instead, row F11 | tests/test_faults.py, with the preset arc test of tests/test_benches.py |
| latch_idle_open.patch | a latch's inputs swing with the latch open, row F12 | tests/test_faults.py, with the D bench test of tests/test_latch_benches.py |
| latch_clear_checked_late.patch | the latch clear arc checks Q at the end of the clear's ramp, row F13 | tests/test_faults.py, with the clear arc test of tests/test_latch_benches.py whose Q is low when the ramp starts |
| strong_load_doubled.patch | the fourth load of sg13g2_dfrbp_2 doubled, row F14 | tests/test_faults.py, with the load index test of tests/test_kit.py |
| stability_smallest_move.patch | the stability study reports its smallest move, row F15 | tests/test_faults.py, with the largest move test of tests/test_stability.py |
| trial_rerun_by_default.patch | a trial record counts as run again by default, row F16 | tests/test_faults.py, with the rerun count test of tests/test_trials.py |
| gate_energy_into_closing.patch | the energy window of a latch's opening edge runs through the closing ramp, row F17 | tests/test_faults.py, with the opening energy test of tests/test_latch_benches.py |
| stalled_output_captures.patch | a trial whose output stalls off its rail passes, row F18 | tests/test_faults.py, with the stalled output test of tests/test_constraints.py |
| trial_hold_edge_doubled.patch | a fixed edge of the trial study doubled, row F19 | tests/test_faults.py, with the fixed edge test of tests/test_trials.py |
| coupling_grounded.patch | each coupling capacitor tied to ground at its aggressor end, row R3 | signoff's faults step |
| receiver_dropped.patch | the last receiver of every case left off its net | signoff's faults step |
