* An extracted stack_clamp_3v3 whose top clamp pfet, written source first, has its body on mid
.subckt stack_clamp_3v3 VDD VSS
X1 VDD__label0xt9 gate_top__label4xt5 mid__label2xn3 mid__label2xt1 sky130_fd_pr__pfet_01v8 w=20 l=0.25 m=160
X2 mid__label2xt22 gate_bottom__label5xt1 VSS__label1xt8 mid__label2xt30 sky130_fd_pr__pfet_01v8 w=20 l=0.25 m=160
.ends
