# Deliberate test bug: the gate of device XP5 of kirpa_and2_1 moves from
# CLK to VDD.
# XP5's gate has no pad of its own, as it reaches CLK through the poly bar
# on the VDD line, so its neighbouring nets are its own drain and source;
# VDD is its source.
# python -m kirpa.mutants applies it to a copy of the extracted netlist.

device = "XP5"
action = "move"
terminal = "gate"
net = "VDD"
origin = "layout"
