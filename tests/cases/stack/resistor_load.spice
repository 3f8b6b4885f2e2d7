* stand-in for stack_clamp_3v3: 1 MOhm across the rail
.subckt stack_clamp_3v3 VDD VSS
Rload VDD VSS 1meg
.ends stack_clamp_3v3
