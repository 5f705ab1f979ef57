# Broken mutant file for tests/test_mutants.py: its action is neither delete nor move.

device = "XN3"
action = "swap"
origin = "layout"
