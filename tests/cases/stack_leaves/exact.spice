* Test case in the form of Magic's ext2spice output: both fingers as drawn, one line continued

.subckt stack_finger
X0 a_177_48# a_0_4064# a_0_48# w_n36_0# sky130_fd_pr__pfet_01v8 ad=6.35 pd=20.635 as=12.7 ps=41.27 w=20 l=0.25
X1 a_0_48# a_0_4064# a_177_48# w_n36_0# sky130_fd_pr__pfet_01v8 ad=12.7 pd=41.27 as=6.35 ps=20.635
+ w=20 l=0.25
.ends
