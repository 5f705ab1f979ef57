# Deliberate test bug: device XP5 of kirpa_and2_1 is deleted.
# One of the deletions of every device of the schematic.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XP5"
action = "delete"
origin = "deletion"
