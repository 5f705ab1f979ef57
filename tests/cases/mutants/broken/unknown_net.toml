# Broken mutant file for tests/test_mutants.py: the new net is not a net of the cell.

device = "XN5"
action = "move"
terminal = "gate"
net = "nowhere"
origin = "layout"
