* A stack_clamp_3v3 without its bottom clamp pfet
.subckt stack_clamp_3v3 VDD VSS
XMtop mid gate_top VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 m=160
XMl1p lower1 nbias mid mid sky130_fd_pr__pfet_01v8 w=5 l=0.25
.ends stack_clamp_3v3
