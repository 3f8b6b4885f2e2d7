# A ring of zero width
guard {
    layer p+
    net VSS
    surrounds clamp_finger
    width 0
}
