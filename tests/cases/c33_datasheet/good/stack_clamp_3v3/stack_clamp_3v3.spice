* stand-in of the stack's schematic for the datasheet tests
.subckt stack_clamp_3v3 VDD VSS
.ends stack_clamp_3v3
