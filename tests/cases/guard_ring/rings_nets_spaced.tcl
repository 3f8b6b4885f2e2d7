# An n+ ring whose net list holds a word with a space
guard {
    layer p+
    net VSS
    surrounds clamp_finger
    width 1.0
}
wells {
    layer n+
    net {VDD {m id}}
    surrounds clamp_finger
    width 1.0
}
