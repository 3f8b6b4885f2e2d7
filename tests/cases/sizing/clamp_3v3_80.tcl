# Leaf counts of clamp_3v3 with 80 clamp leaves and the engine's timer,
# stage and restorer of its first sizing; a tiler and bus resistance input.
cell clamp_3v3
clamp_finger 80
res_segment 11
cap_unit 12
inv_unit 11
restorer 1
