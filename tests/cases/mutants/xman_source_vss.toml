# Deliberate test bug: the source of device XMAN of kirpa_and2_1 moves from
# foot to VSS.
# VSS is the net of a contact column beside XMAN's source on the nfet line
# of the upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XMAN"
action = "move"
terminal = "source"
net = "VSS"
origin = "layout"
