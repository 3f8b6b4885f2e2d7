# A ring with a key that the check does not know
guard {
    layer p+
    net VSS
    surrounds clamp_finger
    width 1.0
    spacing 1.0
}
