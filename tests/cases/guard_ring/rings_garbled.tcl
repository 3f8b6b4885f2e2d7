# Unbalanced braces
guard {
    layer p+
    net VSS
