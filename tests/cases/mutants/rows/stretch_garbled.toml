# Broken sign-off rows for tests/test_mutants.py: a stretch flag that is not true or false.

[[spec]]
name = "energy_spread_and2"
figure = "energy_and2.ned_pct"
max = 2.0

[[spec]]
name = "skew_spread_and2_a"
figure = "energy_and2.skew_a_ned_pct"
stretch = "yes"
