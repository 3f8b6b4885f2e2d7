# An n+ ring with a width in its net list
guard {
    layer p+
    net VSS
    surrounds clamp_finger
    width 1.0
}
wells {
    layer n+
    net {VDD mid 1.0}
    surrounds clamp_finger
    width 1.0
}
