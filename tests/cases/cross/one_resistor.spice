* A resistor in place of the clamp, so a run loads only the models
.subckt clamp_1v2 VDD VSS
R1 VDD VSS 1meg
.ends clamp_1v2
