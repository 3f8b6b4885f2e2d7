# Sizing of clamp_1v2, written by bin/clampsize from spec/clamp_1v2.tcl
cell clamp_1v2
clamp {w 3200.0 l 0.15}
resistor {w 0.35 l 19.5}
capacitor {area 5000.0}
chain {{pfet {w 70.0 l 1.0}
restorer {w 1.0 l 0.35}
