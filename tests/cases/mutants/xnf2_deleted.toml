# Deliberate test bug: device XNF2 of kirpa_and2_1 is deleted.
# Its twin XNF1 stays in parallel, so the foot keeps one device.
# One of the deletions of every device of the schematic.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XNF2"
action = "delete"
origin = "deletion"
