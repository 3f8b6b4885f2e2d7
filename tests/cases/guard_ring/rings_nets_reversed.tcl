# The rings of the stack around clamp fingers, with the n+ nets in the other order
guard {
    layer p+
    net VSS
    surrounds clamp_finger
    width 1.0
}
wells {
    layer n+
    net {mid VDD}
    surrounds clamp_finger
    width 1.0
}
