# Deliberate test bug: the source of device XNF1 of kirpa_and2_1 moves from
# VSS to Y.
# Y is the net of a contact column beside XNF1's source on the nfet line of
# the lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XNF1"
action = "move"
terminal = "source"
net = "Y"
origin = "layout"
