# Broken mutant file for tests/test_mutants.py: its origin is none of review, deletion and layout.

device = "XN3"
action = "delete"
origin = "guess"
