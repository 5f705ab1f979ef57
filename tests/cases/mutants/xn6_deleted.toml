# Deliberate test bug: device XN6 of kirpa_and2_1 is deleted.
# Its twin XN5 stays in parallel, so the tops keep one bridge.
# One of the deletions of every device of the schematic.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XN6"
action = "delete"
origin = "deletion"
