* Wrapper of the Verilog-A view; the tests put the .osdi's path in place of OSDI
.control
pre_osdi OSDI
.endc
.model rc_clamp_model rc_clamp
.subckt clamp_1v2 VDD VSS
Nclamp VDD VSS timer gate rc_clamp_model
.ends clamp_1v2
