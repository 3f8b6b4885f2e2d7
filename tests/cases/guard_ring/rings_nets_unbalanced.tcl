# An n+ ring whose net list opens a brace it does not close
guard {
    layer p+
    net VSS
    surrounds clamp_finger
    width 1.0
}
wells {
    layer n+
    net \{VDD
    surrounds clamp_finger
    width 1.0
}
