# Broken mutant file for tests/test_mutants.py: it does not say where the mutant comes from.

device = "XN3"
action = "delete"
