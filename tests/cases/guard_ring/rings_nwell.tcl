# The ring of clamp_1v2 and an n+ ring on VDD that good.mag does not draw
guard {
    layer p+
    net VSS
    surrounds clamp_finger
    width 1.0
}
well {
    layer n+
    net VDD
    surrounds clamp_finger
    width 1.0
}
