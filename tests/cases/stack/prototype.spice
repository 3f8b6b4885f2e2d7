* stack_clamp_3v3 prototype, hand-written: the topology the engine sizes, with sizes chosen over trial runs at tt
* at tt (1.47 us on-time, 5.90 and 7.19 V at 2 kV on the slow and fast edge, Nbias 0.500 of VDD)
.subckt stack_clamp_3v3 VDD VSS
* clamp stack, each pfet in its own well on its source
XMtop mid gate_top VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.25 m=160
XMbottom VSS gate_bottom mid mid sky130_fd_pr__pfet_01v8 W=20 L=0.25 m=160
* timer, VDD to timer, capacitor timer to nbias
XR1 VDD r1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR2 r1 r2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR3 r2 r3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR4 r3 r4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR5 r4 r5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR6 r5 r6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR7 r6 r7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR8 r7 r8 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR9 r8 r9 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR10 r9 r10 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR11 r10 r11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR12 r11 r12 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR13 r12 r13 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR14 r13 r14 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR15 r14 r15 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR16 r15 r16 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR17 r16 r17 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR18 r17 r18 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR19 r18 r19 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR20 r19 r20 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR21 r20 r21 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR22 r21 r22 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR23 r22 r23 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR24 r23 r24 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR25 r24 r25 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR26 r25 r26 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR27 r26 r27 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR28 r27 r28 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR29 r28 r29 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR30 r29 timer VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XMcap timer nbias timer timer sky130_fd_pr__pfet_01v8 W=10 L=10 m=8
* upper chain, VDD to nbias, nfets in a p-well on nbias
XMu1p upper1 timer VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1
XMu1n upper1 timer nbias nbias sky130_fd_pr__nfet_01v8 W=1 L=1
XMu2p upper2 upper1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
XMu2n upper2 upper1 nbias nbias sky130_fd_pr__nfet_01v8 W=1 L=0.25
XMu3p upper3 upper2 VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.25
XMu3n upper3 upper2 nbias nbias sky130_fd_pr__nfet_01v8 W=5 L=0.25
XMu4p gate_top upper3 VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=0.25 m=2
XMu4n gate_top upper3 nbias nbias sky130_fd_pr__nfet_01v8 W=25 L=0.25 m=2
* lower predriver, mid to VSS
XMl1p lower1 nbias mid mid sky130_fd_pr__pfet_01v8 W=5 L=0.25
XMl1n lower1 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.25
XMl2p gate_bottom lower1 mid mid sky130_fd_pr__pfet_01v8 W=25 L=0.25 m=2
XMl2n gate_bottom lower1 VSS VSS sky130_fd_pr__nfet_01v8 W=25 L=0.25 m=4
* bias divider, tie of mid and nbias capacitor
XRb1 VDD nbias VSS sky130_fd_pr__res_xhigh_po_0p35 L=175
XRb2 nbias VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=175
XRt mid nbias VSS sky130_fd_pr__res_xhigh_po_0p35 L=175
XMnb VSS nbias VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 m=52
.ends stack_clamp_3v3
