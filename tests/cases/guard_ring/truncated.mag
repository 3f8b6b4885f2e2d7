magic
tech sky130A
magscale 1 2
timestamp 1798083597
<< checkpaint >>
rect -1260 -1260 2860 6460
use clamp_finger  clamp_finger_0 ../../../layout/leaf
timestamp 1798083113
transform 1 0 449 0 1 516
box 0 0 234 4168
use clamp_finger  clamp_finger_1 ../../../layout/leaf
timestamp 1798083113
transform 1 0 683 0 1 516
box 0 0 234 4168
use clamp_finger  clamp_finger_2 ../../../layout/leaf
timestamp 1798083113
transform 1 0 917 0 1 516
box 0 0 234 4168
use ring_corner  ring_corner_0 ../../../layout/leaf
timestamp 1798083113
transform 1 0 0 0 1 0
box 0 0 200 200
use ring_corner  ring_corner_1 ../../../layout/leaf
timestamp 1798083113
transform 1 0 1400 0 1 0
box 0 0 200 200
use ring_corner  ring_corner_2 ../../../layout/leaf
timestamp 1798083113
transform 1 0 0 0 1 5000
box 0 0 200 200
