magic
tech sky130A
timestamp 1798164435
<< checkpaint >>
rect -630 -630 1830 3230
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
use hv_ring_corner  hv_ring_corner_0 ../../../layout/leaf
timestamp 1798164066
transform 1 0 0 0 1 0
box 0 0 100 100
use hv_ring_corner  hv_ring_corner_1
timestamp 1798164066
transform 1 0 1100 0 1 0
box 0 0 100 100
use hv_ring_corner  hv_ring_corner_2
timestamp 1798164066
transform 1 0 0 0 1 2500
box 0 0 100 100
use hv_ring_corner  hv_ring_corner_3
timestamp 1798164066
transform 1 0 1100 0 1 2500
box 0 0 100 100
use hv_ring_straight  hv_ring_straight_0 ../../../layout/leaf
timestamp 1798164066
transform 1 0 100 0 1 0
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_1
timestamp 1798164066
transform 1 0 100 0 1 2500
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_2
timestamp 1798164066
transform 1 0 300 0 1 0
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_3
timestamp 1798164066
transform 1 0 300 0 1 2500
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_4
timestamp 1798164066
transform 1 0 500 0 1 0
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_5
timestamp 1798164066
transform 1 0 500 0 1 2500
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_6
timestamp 1798164066
transform 1 0 700 0 1 0
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_7
timestamp 1798164066
transform 1 0 700 0 1 2500
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_8
timestamp 1798164066
transform 1 0 900 0 1 0
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_9
timestamp 1798164066
transform 1 0 900 0 1 2500
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_10
timestamp 1798164066
transform 0 1 0 -1 0 300
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_11
timestamp 1798164066
transform 0 1 1100 -1 0 300
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_12
timestamp 1798164066
transform 0 1 0 -1 0 500
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_13
timestamp 1798164066
transform 0 1 1100 -1 0 500
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_14
timestamp 1798164066
transform 0 1 0 -1 0 700
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_15
timestamp 1798164066
transform 0 1 1100 -1 0 700
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_16
timestamp 1798164066
transform 0 1 0 -1 0 900
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_17
timestamp 1798164066
transform 0 1 1100 -1 0 900
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_18
timestamp 1798164066
transform 0 1 0 -1 0 1100
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_19
timestamp 1798164066
transform 0 1 1100 -1 0 1100
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_20
timestamp 1798164066
transform 0 1 0 -1 0 1300
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_21
timestamp 1798164066
transform 0 1 0 -1 0 1500
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_22
timestamp 1798164066
transform 0 1 1100 -1 0 1500
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_23
timestamp 1798164066
transform 0 1 0 -1 0 1700
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_24
timestamp 1798164066
transform 0 1 1100 -1 0 1700
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_25
timestamp 1798164066
transform 0 1 0 -1 0 1900
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_26
timestamp 1798164066
transform 0 1 1100 -1 0 1900
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_27
timestamp 1798164066
transform 0 1 0 -1 0 2100
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_28
timestamp 1798164066
transform 0 1 1100 -1 0 2100
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_29
timestamp 1798164066
transform 0 1 0 -1 0 2300
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_30
timestamp 1798164066
transform 0 1 1100 -1 0 2300
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_31
timestamp 1798164066
transform 0 1 0 -1 0 2500
box 0 0 200 100
use hv_ring_straight  hv_ring_straight_32
timestamp 1798164066
transform 0 1 1100 -1 0 2500
box 0 0 200 100
<< labels >>
rlabel metal1 190 5 210 15 0 VSS
<< properties >>
string generator tests/cases/guard_ring/draw_hv_cases.tcl
<< end >>
