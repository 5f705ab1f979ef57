# Broken mutant file for tests/test_mutants.py: it names no device.

action = "delete"
origin = "layout"
