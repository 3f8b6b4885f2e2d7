# Floorplan of clamp_3v3 (Magic Tcl, batch); sizes in um

source [file join [pwd] layout draw.tcl]

# Spacing and sizes chosen for the tiling
# A block of thick-oxide fingers holds 11 between tap columns, one under
# the 12 that LU.2 allows, because the ring may round up to 3 um away.
set ring_clearance 1.0
set gate_clearance 1.5
set column_gap 1.0
set section_gap 1.0
set cap_gap 0.5
# The thick-oxide marker grows past the leaves at the block's edges by up
# to 0.1 um more than block 1's implants, so edge is 0.1 um wider.
set edge 0.4
set stage_gap 1.0
set spine_width 0.5
set block_fingers 11
set row_fingers 34

# Leaf cells
array set cell {
    finger hv_clamp_finger tap hv_clamp_tap ring_corner hv_ring_corner ring_straight hv_ring_straight
    inverter hv_inv_unit inverter_bands hv_inverter restorer hv_restorer segment res_segment capacitor hv_cap_unit
}

source [file join [pwd] layout single.tcl]

tile clamp_3v3
