# Broken mutant file for tests/test_mutants.py: it moves the gate of XN5 to VDD, the net it already has.

device = "XN5"
action = "move"
terminal = "gate"
net = "VDD"
origin = "layout"
