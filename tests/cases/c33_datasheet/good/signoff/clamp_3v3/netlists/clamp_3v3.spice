* clamp_3v3, extracted by Magic
.subckt clamp_3v3 VDD VSS
X0 VDD__label0xt1 gate__label3xt1 VSS__label1xt1 VSS__label1xt2 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
X1 VSS__label1xt3 gate__label3xt2 VDD__label0xt2 VSS__label1xt4 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5
X2 VSS__label1xt5 timer__label2xt1 VSS__label1xt6 VSS__label1xt7 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10
X3 gate__label3xt3 timer__label2xt2 VDD__label0xt3 VDD__label0xt4 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
X4 gate__label3xt4 timer__label2xt3 VSS__label1xt8 VSS__label1xt9 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X5 timer__label2xt4 gate__label3xt5 VDD__label0xt5 VDD__label0xt6 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
X6 VDD__label0xt7 res1 VSS__label1xt10 sky130_fd_pr__res_xhigh_po_0p35 l=6.5
Rw0 gate gate__label3xt1 2.0
Rw1 timer timer__label2xt1 1.0
.ends clamp_3v3
