# An n+ ring naming VDD twice
guard {
    layer p+
    net VSS
    surrounds clamp_finger
    width 1.0
}
wells {
    layer n+
    net {VDD mid VDD}
    surrounds clamp_finger
    width 1.0
}
