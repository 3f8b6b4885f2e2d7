* stand-in for stack_clamp_3v3: every named net on a divider at half the rail
.subckt stack_clamp_3v3 VDD VSS
Rtop VDD half 1meg
Rbottom half VSS 1meg
Vmid mid half 0
Vtimer timer half 0
Vnbias nbias half 0
Vgate_top gate_top half 0
Vgate_bottom gate_bottom half 0
Vupper1 upper1 half 0
Vupper2 upper2 half 0
Vupper3 upper3 half 0
Vlower1 lower1 half 0
.ends stack_clamp_3v3
