# Leaf counts of clamp_1v2, written by bin/clampsize from spec/clamp_1v2.tcl
cell clamp_1v2
clamp_finger 80
res_segment 3
cap_unit 50
inv_unit 7
restorer 1
