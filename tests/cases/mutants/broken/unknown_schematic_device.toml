# Broken mutant file for tests/test_mutants.py: the schematic has no device XN9.

device = "XN9"
action = "delete"
origin = "layout"
