# A ring without a net
guard {
    layer p+
    surrounds clamp_finger
    width 1.0
}
