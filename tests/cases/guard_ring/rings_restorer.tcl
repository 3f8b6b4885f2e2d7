# The ring of clamp_1v2 and a ring around restorer cells, which good.mag lacks
guard {
    layer p+
    net VSS
    surrounds clamp_finger
    width 1.0
}
inner {
    layer p+
    net VSS
    surrounds restorer
    width 1.0
}
