# Deliberate test bug: device XNF2 of kirpa_and2_1 is deleted.
# Its twin XNF1 stays in parallel, so the foot keeps one device.
# Not one of the 17 core mutants of "Mutation probe at the same review" of
# the design review of the KIRPA plan: XNF1 and XNF2 are identical, and this
# file deletes the second of the two extracted foot devices, as
# xnf1_deleted.toml deletes the first.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XNF2"
action = "delete"
