* stand-in for stack_clamp_3v3: every named net on a divider at half the rail,
* each through 1 ohm, since ngspice cannot start an op from nodesets on
* nodes that 0 V sources tie together
.subckt stack_clamp_3v3 VDD VSS
Rtop VDD half 1meg
Rbottom half VSS 1meg
Rmid mid half 1
Rtimer timer half 1
Rnbias nbias half 1
Rgate_top gate_top half 1
Rgate_bottom gate_bottom half 1
Rupper1 upper1 half 1
Rupper2 upper2 half 1
Rupper3 upper3 half 1
Rlower1 lower1 half 1
.ends stack_clamp_3v3
