# The ring of clamp_1v2, one grid step wider than drawn
guard {
    layer p+
    net VSS
    surrounds clamp_finger
    width 1.005
}
