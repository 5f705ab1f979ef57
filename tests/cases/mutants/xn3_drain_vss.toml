# Deliberate test bug: the drain of device XN3 of kirpa_and2_1 moves from
# dy to VSS.
# VSS is the net of a contact column beside XN3's drain on the nfet line of
# the lower half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XN3"
action = "move"
terminal = "drain"
net = "VSS"
origin = "layout"
