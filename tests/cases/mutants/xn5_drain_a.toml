# Deliberate test bug: the drain of device XN5 of kirpa_and2_1 moves
# from sy to A.
# One of the 17 core mutants, in the project's reading of the sentence in
# "Mutation probe at the same review" of the design review of the KIRPA plan.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XN5"
action = "move"
terminal = "drain"
net = "A"
origin = "review"
