# A ring on poly
guard {
    layer poly
    net VSS
    surrounds clamp_finger
    width 1.0
}
