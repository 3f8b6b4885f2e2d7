# Leaf counts of clamp_3v3, written by bin/clampsize from spec/clamp_3v3.tcl
cell clamp_3v3
clamp_finger 102
res_segment 11
cap_unit 12
inv_unit 11
restorer 1
