# Deliberate test bug: the source of device XNF2 of kirpa_and2_1 moves from
# VSS to Y_N.
# Y_N is the net of a contact column beside XNF2's source on the nfet line
# of the upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XNF2"
action = "move"
terminal = "source"
net = "Y_N"
origin = "layout"
