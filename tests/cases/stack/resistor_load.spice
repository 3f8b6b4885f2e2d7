* stand-in for stack_clamp_3v3: 1 MOhm across the rail, and the nets that
* the standby bench's nodeset names on dividers of 2 TOhm, which add 15 pA
.subckt stack_clamp_3v3 VDD VSS
Rload VDD VSS 1meg
Rnbias_high VDD nbias 1e12
Rnbias_low nbias VSS 1e12
Rmid_high VDD mid 1e12
Rmid_low mid VSS 1e12
Rtimer_high VDD timer 1e12
Rtimer_low timer VSS 1e12
Rtop_high VDD gate_top 1e12
Rtop_low gate_top VSS 1e12
Rbottom_high VDD gate_bottom 1e12
Rbottom_low gate_bottom VSS 1e12
Rupper1_high VDD upper1 1e12
Rupper1_low upper1 VSS 1e12
Rupper2_high VDD upper2 1e12
Rupper2_low upper2 VSS 1e12
Rupper3_high VDD upper3 1e12
Rupper3_low upper3 VSS 1e12
Rlower1_high VDD lower1 1e12
Rlower1_low lower1 VSS 1e12
.ends stack_clamp_3v3
