# A ring whose net has no value
guard {
    layer p+
    net
    surrounds clamp_finger
    width 1.0
}
