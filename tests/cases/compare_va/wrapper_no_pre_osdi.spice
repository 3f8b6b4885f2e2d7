* Wrapper of the Verilog-A view without its pre_osdi line
.model rc_clamp_model rc_clamp
.subckt clamp_1v2 VDD VSS
Nclamp VDD VSS timer gate rc_clamp_model
.ends clamp_1v2
