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
use ring_corner  ring_corner_3 ../../../layout/leaf
timestamp 1798083113
transform 1 0 1400 0 1 5000
box 0 0 200 200
use ring_straight  ring_straight_0 ../../../layout/leaf
timestamp 1798083113
transform 1 0 200 0 1 0
box 0 0 400 200
use ring_straight  ring_straight_1 ../../../layout/leaf
timestamp 1798083113
transform 1 0 200 0 1 5000
box 0 0 400 200
use ring_straight  ring_straight_2 ../../../layout/leaf
timestamp 1798083113
transform 1 0 600 0 1 0
box 0 0 400 200
use ring_straight  ring_straight_3 ../../../layout/leaf
timestamp 1798083113
transform 1 0 600 0 1 5000
box 0 0 400 200
use ring_straight  ring_straight_4 ../../../layout/leaf
timestamp 1798083113
transform 1 0 1000 0 1 0
box 0 0 400 200
use ring_straight  ring_straight_5 ../../../layout/leaf
timestamp 1798083113
transform 1 0 1000 0 1 5000
box 0 0 400 200
use ring_straight  ring_straight_6 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 600
box 0 0 400 200
use ring_straight  ring_straight_7 ../../../layout/leaf
timestamp 1798083113
transform 0 1 1400 -1 0 600
box 0 0 400 200
use ring_straight  ring_straight_8 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 1000
box 0 0 400 200
use ring_straight  ring_straight_9 ../../../layout/leaf
timestamp 1798083113
transform 0 1 1400 -1 0 1000
box 0 0 400 200
use ring_straight  ring_straight_10 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 1400
box 0 0 400 200
use ring_straight  ring_straight_11 ../../../layout/leaf
timestamp 1798083113
transform 0 1 1400 -1 0 1400
box 0 0 400 200
use ring_straight  ring_straight_12 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 1800
box 0 0 400 200
use ring_straight  ring_straight_13 ../../../layout/leaf
timestamp 1798083113
transform 0 1 1400 -1 0 1800
box 0 0 400 200
use ring_straight  ring_straight_14 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 2200
box 0 0 400 200
use ring_straight  ring_straight_15 ../../../layout/leaf
timestamp 1798083113
transform 0 1 1400 -1 0 2200
box 0 0 400 200
use ring_straight  ring_straight_16 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 2600
box 0 0 400 200
use ring_straight  ring_straight_17 ../../../layout/leaf
timestamp 1798083113
transform 0 1 1400 -1 0 2600
box 0 0 400 200
use ring_straight  ring_straight_18 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 3000
box 0 0 400 200
use ring_straight  ring_straight_19 ../../../layout/leaf
timestamp 1798083113
transform 0 1 1400 -1 0 3000
box 0 0 400 200
use ring_straight  ring_straight_20 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 3400
box 0 0 400 200
use ring_straight  ring_straight_21 ../../../layout/leaf
timestamp 1798083113
transform 0 1 1400 -1 0 3400
box 0 0 400 200
use ring_straight  ring_straight_22 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 3800
box 0 0 400 200
use ring_straight  ring_straight_23 ../../../layout/leaf
timestamp 1798083113
transform 0 1 1400 -1 0 3800
box 0 0 400 200
use ring_straight  ring_straight_24 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 4200
box 0 0 400 200
use ring_straight  ring_straight_25 ../../../layout/leaf
timestamp 1798083113
transform 0 1 1400 -1 0 4200
box 0 0 400 200
use ring_straight  ring_straight_26 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 4600
box 0 0 400 200
use ring_straight  ring_straight_27 ../../../layout/leaf
timestamp 1798083113
transform 0 1 1400 -1 0 4600
box 0 0 400 200
use ring_straight  ring_straight_28 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 5000
box 0 0 400 200
use ring_straight  ring_straight_29 ../../../layout/leaf
timestamp 1798083113
transform 0 1 1400 -1 0 5000
box 0 0 400 200
<< end >>
