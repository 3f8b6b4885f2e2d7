* A netlist of block 1 only, for the stack's schematic check
.subckt clamp_1v2 VDD VSS
R1 VDD VSS 1meg
.ends clamp_1v2
