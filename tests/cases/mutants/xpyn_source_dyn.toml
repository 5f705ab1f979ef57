# Deliberate test bug: the source of device XPYN of kirpa_and2_1 moves from
# VDD to dyn.
# dyn is the net of a contact column beside XPYN's source on the pfet line
# of the upper half of cells/and2/layout.py.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XPYN"
action = "move"
terminal = "source"
net = "dyn"
origin = "layout"
