* A stack_clamp_3v3 whose clamp pfets are split over two devices each, as an extraction may give them
.subckt stack_clamp_3v3 VDD VSS
XMtop1 mid gate_top VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 m=100
XMtop2 mid gate_top VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 m=60
XMbottom1 VSS gate_bottom mid mid sky130_fd_pr__pfet_01v8 W=20.0 L=0.25 m=150
XMbottom2 VSS gate_bottom mid mid sky130_fd_pr__pfet_01v8 W=20.0 L=0.25 m=10
XMl1p lower1 nbias mid mid sky130_fd_pr__pfet_01v8 w=5 l=0.25
XMu1p upper1 timer VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
.ends stack_clamp_3v3
