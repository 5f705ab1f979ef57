# Deliberate test bug: the drain of device XMAN of kirpa_and2_1 moves from
# a0 to syn.
# syn is the net of a contact column beside XMAN's drain on the nfet line
# of the upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XMAN"
action = "move"
terminal = "drain"
net = "syn"
origin = "layout"
