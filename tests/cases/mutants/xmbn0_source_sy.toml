# Deliberate test bug: the source of device XMBN0 of kirpa_and2_1 moves
# from a0 to sy.
# sy is the net of a contact column beside XMBN0's source on the nfet line
# of the upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XMBN0"
action = "move"
terminal = "source"
net = "sy"
origin = "layout"
