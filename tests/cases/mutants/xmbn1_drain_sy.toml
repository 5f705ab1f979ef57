# Deliberate test bug: the drain of device XMBN1 of kirpa_and2_1 moves from
# syn to sy.
# sy is the net of a contact column beside XMBN1's drain on the nfet line
# of the lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XMBN1"
action = "move"
terminal = "drain"
net = "sy"
origin = "layout"
