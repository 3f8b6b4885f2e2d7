* A stack_clamp_3v3 whose bottom clamp pfet has its body on VSS instead of its source
.subckt stack_clamp_3v3 VDD VSS
XMtop mid gate_top VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 m=160
XMbottom VSS gate_bottom mid VSS sky130_fd_pr__pfet_01v8 w=20 l=0.25 m=160
.ends stack_clamp_3v3
