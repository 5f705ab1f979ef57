# Broken sign-off rows for tests/test_mutants.py: a bound written as text.

[[spec]]
name = "energy_spread_and2"
figure = "energy_and2.ned_pct"
max = "2.0 %"
