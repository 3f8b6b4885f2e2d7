* clamp_1v2: RC-triggered supply clamp
* Written by bin/clampsize from spec/clamp_1v2.tcl; edit the sizing, not this file.

.subckt clamp_1v2 VDD VSS
* clamp
XMclamp VDD gate VSS VSS sky130_fd_pr__nfet_01v8 W=20.0 L=0.15 m=160
* timer resistor, VDD to timer
XR1 VDD res1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR2 res1 res2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR3 res2 timer VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
* timer capacitor
XMcap VSS timer VSS VSS sky130_fd_pr__nfet_01v8 W=10.0 L=10.0 m=50
* inverter chain
XMp1 gate timer VDD VDD sky130_fd_pr__pfet_01v8_lvt W=5.0 L=1.0 m=14
XMn1 gate timer VSS VSS sky130_fd_pr__nfet_01v8_lvt W=5.0 L=0.35 m=7
* level restorer
XMrestorer timer gate VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35
.ends clamp_1v2
