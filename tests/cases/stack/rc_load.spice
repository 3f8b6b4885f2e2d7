* stand-in for stack_clamp_3v3: 200 pF and 10 MOhm across the rail
.subckt stack_clamp_3v3 VDD VSS
Cload VDD VSS 200p
Rload VDD VSS 10meg
.ends stack_clamp_3v3
