# A width half a grid step off the 5 nm grid
guard {
    layer p+
    net VSS
    surrounds clamp_finger
    width 1.0025
}
