# One p+ ring of thick-oxide tap on VSS around the thick-oxide fingers
guard {
    layer p+
    net VSS
    surrounds hv_clamp_finger
    width 1.0
}
