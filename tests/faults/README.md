# Test bugs

Each patch here is a deliberate bug in our code, which a test applies to a copy of the wisket package and never to the product. The test runs the copy in a process of its own, with the copy first on PYTHONPATH. The first two show that the bug gives what the fix removed, and the other five that the test which guards against the bug fails on the copy.

| patch | bug | test |
|---|---|---|
| stop_rounded.patch | the stop time rounded to 9 digits, every alterparam value to 12, and a step cap of the round nominal step, as before the fix of Design review row P6 | tests/test_history.py, where the RESET_B low pulse trial that voided the full run of sg13g2_sdfbbp_1 voids on the copy and runs through on the product |
| round_cap.patch | every number in full but a step cap of the round nominal step, the first fix tried for P6 | tests/test_history.py, where the short end of the slowest setup search of the constraint bench of sg13g2_dfrbp_1 voids on the copy and fails as a trial on the product |
| input_energy_late.patch | the energy window of each input edge starts 50 ps after its ramp begins, Design review row F5 | tests/test_faults.py, where the input energy test of tests/test_benches.py fails on the copy |
| clear_rising_as_falling.patch | a clear or preset arc times the output that rises as falling, row F6 | tests/test_faults.py, with the clear arc test of tests/test_benches.py |
| removal_rail_divided.patch | a removal trial divides VDD by the forced bit, row F7 | tests/test_faults.py, with the removal trial test of tests/test_constraints.py |
| latch_store_before_zero.patch | the store pulse of the latch pin capacitance bench starts before time 0, row F8 | tests/test_faults.py, with the latch pin capacitance test of tests/test_pin_capacitance.py |
| header_without_output_rise.patch | the header writes output_threshold_pct_fall twice and output_threshold_pct_rise never, row F9 | tests/test_faults.py, with the header test of tests/test_liberty.py |
