# Floorplan of clamp_1v2 (Magic Tcl, batch); sizes in um

source [file join [pwd] layout draw.tcl]

# Spacing and sizes chosen for the tiling
set ring_clearance 1.0
set gate_clearance 1.5
set column_gap 1.0
set section_gap 1.0
set cap_gap 0.5
set edge 0.3
set stage_gap 1.0
set spine_width 0.5
set block_fingers 14
set row_fingers 34

# Leaf cells
array set cell {
    finger clamp_finger tap clamp_tap ring_corner ring_corner ring_straight ring_straight
    inverter inv_unit inverter_bands inverter restorer restorer segment res_segment capacitor cap_unit
}

source [file join [pwd] layout single.tcl]

tile clamp_1v2
