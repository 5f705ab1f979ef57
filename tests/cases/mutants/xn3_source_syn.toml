# Deliberate test bug: the source of device XN3 of kirpa_and2_1 moves from
# sy to syn.
# syn is the net of a contact column beside XN3's source on the nfet line
# of the lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XN3"
action = "move"
terminal = "source"
net = "syn"
origin = "layout"
