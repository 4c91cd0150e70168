# Test bugs

Each patch here is a deliberate bug in our code, which a test applies to a copy of the wisket package and never to the product. The test runs the copy in a process of its own, with the copy first on PYTHONPATH, and shows that the bug gives what the fix removed.

| patch | bug | test |
|---|---|---|
| stop_rounded.patch | the stop time rounded to 9 digits, every alterparam value to 12, and a step cap of the round nominal step, as before the fix of Design review row P6 | tests/test_history.py, where the RESET_B low pulse trial that voided the full run of sg13g2_sdfbbp_1 voids on the copy and runs through on the product |
| round_cap.patch | every number in full but a step cap of the round nominal step, the first fix tried for P6 | tests/test_history.py, where the short end of the slowest setup search of the constraint bench of sg13g2_dfrbp_1 voids on the copy and fails as a trial on the product |
