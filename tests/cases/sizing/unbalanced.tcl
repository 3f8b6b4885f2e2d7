# Unbalanced braces
cell clamp_1v2
clamp {w 2000.0 l 0.15
resistor {w 0.35 l 65.0}
