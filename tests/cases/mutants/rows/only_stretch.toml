# Broken sign-off rows for tests/test_mutants.py: the bench's only row is a stretch row, so nothing binds it.

[[spec]]
name = "skew_spread_and2_a"
figure = "energy_and2.skew_a_ned_pct"
stretch = true
unit = "%"
