# Broken mutant file for tests/test_mutants.py: it moves the drain of XN3 to DY, which is its own net dy
# in other capitals.

device = "XN3"
action = "move"
terminal = "drain"
net = "DY"
origin = "layout"
