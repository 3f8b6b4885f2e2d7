magic
tech sky130A
magscale 1 2
timestamp 1798144252
<< checkpaint >>
rect -1260 -1260 7660 7660
<< nwell >>
rect 400 400 2600 6000
rect 3800 400 6000 6000
<< psubdiff >>
rect 0 6350 6400 6400
rect 0 50 50 6350
rect 150 6200 6250 6250
rect 150 200 200 6200
rect 6200 200 6250 6200
rect 150 150 6250 200
rect 6350 50 6400 6350
rect 0 0 6400 50
<< nsubdiff >>
rect 600 5750 2400 5800
rect 600 650 650 5750
rect 750 5600 2250 5650
rect 750 800 800 5600
rect 2200 800 2250 5600
rect 750 750 2250 800
rect 2350 650 2400 5750
rect 600 600 2400 650
rect 4000 5750 5800 5800
rect 4000 650 4050 5750
rect 4150 5600 5650 5650
rect 4150 800 4200 5600
rect 5600 800 5650 5600
rect 4150 750 5650 800
rect 5750 650 5800 5750
rect 4000 600 5800 650
<< psubdiffcont >>
rect 50 6250 6350 6350
rect 50 150 150 6250
rect 6250 150 6350 6250
rect 50 50 6350 150
<< nsubdiffcont >>
rect 650 5650 2350 5750
rect 650 750 750 5650
rect 2250 750 2350 5650
rect 650 650 2350 750
rect 4050 5650 5750 5750
rect 4050 750 4150 5650
rect 5650 750 5750 5650
rect 4050 650 5750 750
use clamp_finger  clamp_finger_0 ../../../layout/leaf
timestamp 1798084080
transform 1 0 1045 0 1 1016
box 0 0 441 4168
use clamp_finger  clamp_finger_1
timestamp 1798084080
transform 1 0 1279 0 1 1016
box 0 0 441 4168
use clamp_finger  clamp_finger_2
timestamp 1798084080
transform 1 0 1513 0 1 1016
box 0 0 441 4168
use clamp_finger  clamp_finger_3
array 0 2 234 0 0 4168
timestamp 1798084080
transform 1 0 4445 0 1 1016
box 0 0 441 4168
<< labels >>
rlabel nsubdiff 700 5775 700 5775 0 mid
rlabel nsubdiff 4100 5775 4100 5775 0 VDD
rlabel psubdiff 3200 25 3200 25 0 VSS
<< properties >>
string generator tests/cases/guard_ring/draw_stack_cases.tcl
<< end >>
