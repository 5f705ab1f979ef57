# Sign-off rows for tests/test_mutants.py: a bound row with a unit, one
# without a unit, a wrong-cycle count bounded at 0, a stretch row, and a
# row of another bench, which the mutant run leaves out.

[[spec]]
name = "energy_spread_and2"
figure = "energy_and2.ned_pct"
max = 2.0
unit = "%"

[[spec]]
name = "input_balance_and2"
figure = "energy_and2.input_ratio"
max = 1.05

[[spec]]
name = "skew_wrong_cycles_and2"
figure = "energy_and2.skew_wrong_cycles"
max = 0

[[spec]]
name = "skew_spread_and2_a"
figure = "energy_and2.skew_a_ned_pct"
stretch = true
unit = "%"

[[spec]]
name = "rail_balance_and2"
figure = "balance_and2.ratio"
max = 1.05
