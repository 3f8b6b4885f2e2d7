# One n+ ring of thick-oxide tap on VDD around the thick-oxide fingers
well {
    layer n+
    net VDD
    surrounds hv_clamp_finger
    width 1.0
}
