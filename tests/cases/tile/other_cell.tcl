# Counts of a cell that the floorplan of clamp_1v2 does not draw
cell clamp_2v5
clamp_finger 68
res_segment 3
cap_unit 56
inv_unit 12
restorer 1
