# A ring that surrounds no cell
guard {
    layer p+
    net VSS
    surrounds {}
    width 1.0
}
