# Deliberate test bug: the source of device XNY of kirpa_and2_1 moves from
# VSS to foot.
# foot is the net of a contact column beside XNY's source on the nfet line
# of the lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XNY"
action = "move"
terminal = "source"
net = "foot"
origin = "layout"
