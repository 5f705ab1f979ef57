# Deliberate test bug: the source of device XMB1 of kirpa_and2_1 moves from
# a1 to foot.
# foot is the net of a contact column beside XMB1's source on the nfet line
# of the lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XMB1"
action = "move"
terminal = "source"
net = "foot"
origin = "layout"
