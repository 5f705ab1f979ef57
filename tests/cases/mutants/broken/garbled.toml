# Broken mutant file for tests/test_mutants.py: a value without its closing quote.

device = "XN3
action = "delete"
origin = "deletion"
