magic
tech sky130A
timestamp 1798164435
<< checkpaint >>
rect -630 -630 1830 3230
<< mvnsubdiff >>
rect 0 2575 1200 2600
rect 0 25 25 2575
rect 75 2500 1125 2525
rect 75 100 100 2500
rect 1100 100 1125 2500
rect 75 75 1125 100
rect 1175 25 1200 2575
rect 0 0 1200 25
<< mvnsubdiffcont >>
rect 25 2525 1175 2575
rect 25 75 75 2525
rect 1125 75 1175 2525
rect 25 25 1175 75
use hv_clamp_finger  hv_clamp_finger_0 ../../../layout/leaf
timestamp 1798164066
transform 1 0 250 0 1 200
box 0 0 286 2084
use hv_clamp_finger  hv_clamp_finger_1
timestamp 1798164066
transform 1 0 474 0 1 200
box 0 0 286 2084
use hv_clamp_finger  hv_clamp_finger_2
timestamp 1798164066
transform 1 0 698 0 1 200
box 0 0 286 2084
<< labels >>
rlabel mvnsubdiff 190 5 210 15 0 VDD
<< properties >>
string generator tests/cases/guard_ring/draw_hv_cases.tcl
<< end >>
