# Leaf counts of stack_clamp_3v3, written by bin/clampsize from spec/stack_clamp_3v3.tcl
# Copied into tests/cases/stack_datasheet from a make build BLOCKS=stack_clamp_3v3 of 2026-12-24, for tests/stack_datasheet.test
cell stack_clamp_3v3
stack_finger 104
stack_l 0.25
res_segment 51
pcap_unit 7
upper_first 1
upper_inv {3 9 35}
lower_first 7
lower_inv 27
divider_upper 26
divider_lower 26
tie_segment 26
cap_unit 129
