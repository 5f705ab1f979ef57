# Deliberate test bug: device XMA of kirpa_and2_1 is deleted.
# One of the deletions of every device of the schematic.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XMA"
action = "delete"
origin = "deletion"
