# Rings of stack_clamp_3v3 for layout/check_guard_ring.tcl
# ring {layer p+ or n+ tap, net of its label or a list of nets (each ring on one, every one with a ring), cells it surrounds, drawn width in um}
guard {
    layer p+
    net VSS
    surrounds stack_finger
    width 1.0
}
# One n+ ring in the well of each clamp pfet, on the pfet's source
wells {
    layer n+
    net {VDD mid}
    surrounds stack_finger
    width 1.0
}
