* clamp_1v2, extracted by Magic
.subckt clamp_1v2 VDD VSS
X0 VDD__label0xt1 gate__label3xt1 VSS__label1xt1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15
X1 gate__label3xt2 timer__label2xt1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
Rw0 gate gate__label3xt1 2.0
Rw1 timer timer__label2xt1 1.0
.ends clamp_1v2
