# Deliberate test bug: the source of device XNYN of kirpa_and2_1 moves from
# VSS to foot.
# foot is the net of a contact column beside XNYN's source on the nfet line
# of the upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XNYN"
action = "move"
terminal = "source"
net = "foot"
origin = "layout"
