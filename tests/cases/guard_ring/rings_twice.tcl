# The same ring twice
guard {
    layer p+
    net VSS
    surrounds clamp_finger
    width 1.0
}
guard {
    layer p+
    net VSS
    surrounds clamp_finger
    width 1.0
}
