* clamp_3v3: RC-triggered supply clamp
* Written by bin/clampsize from spec/clamp_3v3.tcl; edit the sizing, not this file.

.subckt clamp_3v3 VDD VSS
* clamp
XMclamp VDD gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20.0 L=0.5 m=204
* timer resistor, VDD to timer
XR1 VDD res1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR2 res1 res2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR3 res2 res3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR4 res3 res4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR5 res4 res5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR6 res5 res6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR7 res6 res7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR8 res7 res8 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR9 res8 res9 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR10 res9 res10 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR11 res10 timer VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
* timer capacitor
XMcap VSS timer VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20.0 L=10.0 m=12
* inverter chain
XMp1 gate timer VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=5.0 L=0.5 m=22
XMn1 gate timer VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5.0 L=0.5 m=11
* level restorer
XMrestorer timer gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1.0 L=1.0
.ends clamp_3v3
