# Rings of clamp_3v3 for layout/check_guard_ring.tcl
# ring {layer p+ or n+ tap, net of its label or a list of nets (each ring on one, every one with a ring), cells it surrounds, drawn width in um}
guard {
    layer p+
    net VSS
    surrounds hv_clamp_finger
    width 1.0
}
