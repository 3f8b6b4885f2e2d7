* A clamp stack in a subcircuit of another name, which the sweep must not take for stack_clamp_3v3
.subckt other VDD VSS
XMtop mid gate_top VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 m=160
XMbottom VSS gate_bottom mid mid sky130_fd_pr__pfet_01v8 w=20 l=0.25 m=160
.ends other
