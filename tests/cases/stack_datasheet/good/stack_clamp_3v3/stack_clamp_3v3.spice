* stack_clamp_3v3: two-stack single-RC supply clamp
* Written by bin/clampsize from spec/stack_clamp_3v3.tcl; edit the specification, not this file.

.subckt stack_clamp_3v3 VDD VSS
* clamp stack, each pfet in its own well on its source
XMtop mid gate_top VDD VDD sky130_fd_pr__pfet_01v8 W=20.0 L=0.25 m=208
XMbottom VSS gate_bottom mid mid sky130_fd_pr__pfet_01v8 W=20.0 L=0.25 m=208
* timer resistor, VDD to timer, and capacitor, timer to nbias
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
XR11 res10 res11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR12 res11 res12 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR13 res12 res13 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR14 res13 res14 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR15 res14 res15 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR16 res15 res16 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR17 res16 res17 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR18 res17 res18 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR19 res18 res19 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR20 res19 res20 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR21 res20 res21 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR22 res21 res22 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR23 res22 res23 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR24 res23 res24 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR25 res24 res25 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR26 res25 res26 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR27 res26 res27 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR28 res27 res28 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR29 res28 res29 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR30 res29 res30 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR31 res30 res31 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR32 res31 res32 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR33 res32 res33 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR34 res33 res34 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR35 res34 res35 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR36 res35 res36 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR37 res36 res37 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR38 res37 res38 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR39 res38 res39 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR40 res39 res40 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR41 res40 res41 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR42 res41 res42 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR43 res42 res43 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR44 res43 res44 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR45 res44 res45 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR46 res45 res46 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR47 res46 res47 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR48 res47 res48 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR49 res48 res49 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR50 res49 res50 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XR51 res50 timer VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XMcap timer nbias timer timer sky130_fd_pr__pfet_01v8 W=10.0 L=10.0 m=7
* upper chain, VDD to nbias
XMpu1 upper1 timer VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=1.0
XMnu1 upper1 timer nbias nbias sky130_fd_pr__nfet_01v8 W=1.0 L=1.0
XMpu2 upper2 upper1 VDD VDD sky130_fd_pr__pfet_01v8 W=5.0 L=0.25 m=3
XMnu2 upper2 upper1 nbias nbias sky130_fd_pr__nfet_01v8 W=5.0 L=0.25 m=3
XMpu3 upper3 upper2 VDD VDD sky130_fd_pr__pfet_01v8 W=5.0 L=0.25 m=9
XMnu3 upper3 upper2 nbias nbias sky130_fd_pr__nfet_01v8 W=5.0 L=0.25 m=9
XMpu4 gate_top upper3 VDD VDD sky130_fd_pr__pfet_01v8 W=5.0 L=0.25 m=35
XMnu4 gate_top upper3 nbias nbias sky130_fd_pr__nfet_01v8 W=5.0 L=0.25 m=35
* lower predriver, mid to VSS
XMpl1 lower1 nbias mid mid sky130_fd_pr__pfet_01v8 W=5.0 L=0.25 m=14
XMnl1 lower1 nbias VSS VSS sky130_fd_pr__nfet_01v8 W=5.0 L=0.25 m=7
XMpl2 gate_bottom lower1 mid mid sky130_fd_pr__pfet_01v8 W=5.0 L=0.25 m=27
XMnl2 gate_bottom lower1 VSS VSS sky130_fd_pr__nfet_01v8 W=5.0 L=0.25 m=54
* bias divider, tie of mid to nbias, nbias capacitor
XRbu1 VDD bias_upper1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu2 bias_upper1 bias_upper2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu3 bias_upper2 bias_upper3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu4 bias_upper3 bias_upper4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu5 bias_upper4 bias_upper5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu6 bias_upper5 bias_upper6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu7 bias_upper6 bias_upper7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu8 bias_upper7 bias_upper8 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu9 bias_upper8 bias_upper9 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu10 bias_upper9 bias_upper10 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu11 bias_upper10 bias_upper11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu12 bias_upper11 bias_upper12 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu13 bias_upper12 bias_upper13 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu14 bias_upper13 bias_upper14 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu15 bias_upper14 bias_upper15 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu16 bias_upper15 bias_upper16 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu17 bias_upper16 bias_upper17 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu18 bias_upper17 bias_upper18 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu19 bias_upper18 bias_upper19 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu20 bias_upper19 bias_upper20 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu21 bias_upper20 bias_upper21 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu22 bias_upper21 bias_upper22 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu23 bias_upper22 bias_upper23 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu24 bias_upper23 bias_upper24 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu25 bias_upper24 bias_upper25 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbu26 bias_upper25 nbias VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl1 nbias bias_lower1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl2 bias_lower1 bias_lower2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl3 bias_lower2 bias_lower3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl4 bias_lower3 bias_lower4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl5 bias_lower4 bias_lower5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl6 bias_lower5 bias_lower6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl7 bias_lower6 bias_lower7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl8 bias_lower7 bias_lower8 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl9 bias_lower8 bias_lower9 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl10 bias_lower9 bias_lower10 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl11 bias_lower10 bias_lower11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl12 bias_lower11 bias_lower12 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl13 bias_lower12 bias_lower13 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl14 bias_lower13 bias_lower14 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl15 bias_lower14 bias_lower15 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl16 bias_lower15 bias_lower16 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl17 bias_lower16 bias_lower17 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl18 bias_lower17 bias_lower18 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl19 bias_lower18 bias_lower19 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl20 bias_lower19 bias_lower20 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl21 bias_lower20 bias_lower21 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl22 bias_lower21 bias_lower22 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl23 bias_lower22 bias_lower23 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl24 bias_lower23 bias_lower24 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl25 bias_lower24 bias_lower25 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRbl26 bias_lower25 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie1 mid tie1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie2 tie1 tie2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie3 tie2 tie3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie4 tie3 tie4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie5 tie4 tie5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie6 tie5 tie6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie7 tie6 tie7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie8 tie7 tie8 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie9 tie8 tie9 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie10 tie9 tie10 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie11 tie10 tie11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie12 tie11 tie12 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie13 tie12 tie13 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie14 tie13 tie14 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie15 tie14 tie15 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie16 tie15 tie16 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie17 tie16 tie17 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie18 tie17 tie18 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie19 tie18 tie19 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie20 tie19 tie20 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie21 tie20 tie21 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie22 tie21 tie22 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie23 tie22 tie23 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie24 tie23 tie24 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie25 tie24 tie25 VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XRtie26 tie25 nbias VSS sky130_fd_pr__res_xhigh_po_0p35 L=6.5
XMnbias VSS nbias VSS VSS sky130_fd_pr__nfet_01v8 W=10.0 L=10.0 m=129
.ends stack_clamp_3v3
