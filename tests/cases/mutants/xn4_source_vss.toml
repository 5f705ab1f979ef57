# Deliberate test bug: the source of device XN4 of kirpa_and2_1 moves
# from syn to VSS.
# One of the 17 core mutants, in the project's reading of the sentence in
# "Mutation probe at the same review" of the design review of the KIRPA plan.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XN4"
action = "move"
terminal = "source"
net = "VSS"
origin = "review"
