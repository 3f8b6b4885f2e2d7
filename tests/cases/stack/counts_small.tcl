# Leaf counts of a small stack_clamp_3v3, a netlist writer test input
cell stack_clamp_3v3
stack_finger 2
stack_l 0.25
res_segment 2
pcap_unit 3
upper_first 1
upper_inv {1 2 4}
lower_first 1
lower_inv 3
divider_upper 2
divider_lower 2
tie_segment 1
cap_unit 5
