* A stack_clamp_3v3 as Magic's resistance extraction writes it: nets split into labelled pieces,
* drain and source either way round, continuation lines and wiring resistors
.subckt stack_clamp_3v3 VDD VSS
X0 mid__label2xt14 gate_top__label4xt3 VDD__label0xt7 VDD__label0xt1 sky130_fd_pr__pfet_01v8 ad=6.35 pd=20.635
+ as=6.35 ps=20.635 w=20 l=0.25
X1 VDD__label0xt9 gate_top__label4xt5 mid__label2xn3 VDD__label0xt1 sky130_fd_pr__pfet_01v8 w=20 l=0.25 m=159
X2 mid__label2xt22 gate_bottom__label5xt1 VSS__label1xt8 mid__label2xt30 sky130_fd_pr__pfet_01v8 w=20 l=0.25 m=80
X3 VSS__label1xt2 gate_bottom
+ mid__label2xt31 mid sky130_fd_pr__pfet_01v8 w=20 l=0.25 m=80
X4 lower1__label9xt2 nbias__label3xt1 mid__label2xt3 mid__label2xt4 sky130_fd_pr__pfet_01v8 w=5 l=0.25
Rw1 mid mid__label2xt14 0.0123
Rw2 VDD VDD__label0xt9 0.0071
.ends
