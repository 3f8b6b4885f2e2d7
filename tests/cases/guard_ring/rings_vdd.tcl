# A p+ ring on VDD around the fingers, which good.mag draws on VSS
supply {
    layer p+
    net VDD
    surrounds clamp_finger
    width 1.0
}
