# Deliberate test bug: the source of device XMB0 of kirpa_and2_1 moves from
# a0 to foot.
# foot is the net of a contact column beside XMB0's source on the nfet line
# of the upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XMB0"
action = "move"
terminal = "source"
net = "foot"
origin = "layout"
