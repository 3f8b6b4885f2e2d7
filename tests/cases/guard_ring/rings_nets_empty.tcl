# An n+ ring with an empty net list
guard {
    layer p+
    net VSS
    surrounds clamp_finger
    width 1.0
}
wells {
    layer n+
    net {}
    surrounds clamp_finger
    width 1.0
}
