# The rings of the stack around clamp fingers, with one net for both n+ rings
guard {
    layer p+
    net VSS
    surrounds clamp_finger
    width 1.0
}
wells {
    layer n+
    net VDD
    surrounds clamp_finger
    width 1.0
}
