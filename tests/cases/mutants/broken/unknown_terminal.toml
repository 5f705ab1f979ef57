# Broken mutant file for tests/test_mutants.py: it moves a terminal that a transistor does not have.

device = "XN5"
action = "move"
terminal = "collector"
net = "A"
origin = "layout"
