magic
tech sky130A
magscale 1 2
timestamp 1798164435
<< checkpaint >>
rect -1260 -1260 3660 6460
<< mvpsubdiff >>
rect 2201 200 2400 5000
use hv_clamp_finger  hv_clamp_finger_0 ../../../layout/leaf
timestamp 1798164066
transform 1 0 500 0 1 400
box 0 0 572 4168
use hv_clamp_finger  hv_clamp_finger_1
timestamp 1798164066
transform 1 0 948 0 1 400
box 0 0 572 4168
use hv_clamp_finger  hv_clamp_finger_2
timestamp 1798164066
transform 1 0 1396 0 1 400
box 0 0 572 4168
use hv_ring_corner  hv_ring_corner_0 ../../../layout/leaf
timestamp 1798164066
transform 1 0 0 0 1 0
box 0 0 200 200
use hv_ring_corner  hv_ring_corner_1
timestamp 1798164066
transform 1 0 2200 0 1 0
box 0 0 200 200
use hv_ring_corner  hv_ring_corner_2
timestamp 1798164066
transform 1 0 0 0 1 5000
box 0 0 200 200
use hv_ring_corner  hv_ring_corner_3
timestamp 1798164066
transform 1 0 2200 0 1 5000
box 0 0 200 200
use hv_ring_straight  hv_ring_straight_0 ../../../layout/leaf
timestamp 1798164066
transform 1 0 200 0 1 0
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_1
timestamp 1798164066
transform 1 0 200 0 1 5000
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_2
timestamp 1798164066
transform 1 0 600 0 1 0
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_3
timestamp 1798164066
transform 1 0 600 0 1 5000
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_4
timestamp 1798164066
transform 1 0 1000 0 1 0
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_5
timestamp 1798164066
transform 1 0 1000 0 1 5000
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_6
timestamp 1798164066
transform 1 0 1400 0 1 0
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_7
timestamp 1798164066
transform 1 0 1400 0 1 5000
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_8
timestamp 1798164066
transform 1 0 1800 0 1 0
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_9
timestamp 1798164066
transform 1 0 1800 0 1 5000
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_10
timestamp 1798164066
transform 0 1 0 -1 0 600
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_11
timestamp 1798164066
transform 0 1 0 -1 0 1000
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_12
timestamp 1798164066
transform 0 1 0 -1 0 1400
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_13
timestamp 1798164066
transform 0 1 0 -1 0 1800
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_14
timestamp 1798164066
transform 0 1 0 -1 0 2200
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_15
timestamp 1798164066
transform 0 1 0 -1 0 2600
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_16
timestamp 1798164066
transform 0 1 0 -1 0 3000
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_17
timestamp 1798164066
transform 0 1 0 -1 0 3400
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_18
timestamp 1798164066
transform 0 1 0 -1 0 3800
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_19
timestamp 1798164066
transform 0 1 0 -1 0 4200
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_20
timestamp 1798164066
transform 0 1 0 -1 0 4600
box 0 0 400 200
use hv_ring_straight  hv_ring_straight_21
timestamp 1798164066
transform 0 1 0 -1 0 5000
box 0 0 400 200
<< labels >>
rlabel metal1 380 10 420 30 0 VSS
<< properties >>
string generator tests/cases/guard_ring/draw_hv_cases.tcl
<< end >>
