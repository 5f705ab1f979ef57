# Broken mutant file for tests/test_mutants.py: a deletion that also names a net.

device = "XN3"
action = "delete"
net = "A"
origin = "layout"
