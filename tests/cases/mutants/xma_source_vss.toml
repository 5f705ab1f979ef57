# Deliberate test bug: the source of device XMA of kirpa_and2_1 moves from
# foot to VSS.
# VSS is the net of a contact column beside XMA's source on the nfet line
# of the lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XMA"
action = "move"
terminal = "source"
net = "VSS"
origin = "layout"
