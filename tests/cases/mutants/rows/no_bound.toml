# Broken sign-off rows for tests/test_mutants.py: a row that is not a stretch row and has no bound.

[[spec]]
name = "energy_spread_and2"
figure = "energy_and2.ned_pct"
unit = "%"
