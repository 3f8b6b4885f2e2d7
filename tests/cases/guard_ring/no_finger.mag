magic
tech sky130A
timestamp 1798083597
<< checkpaint >>
rect -630 -630 1430 3230
use ring_corner  ring_corner_0 ../../../layout/leaf
timestamp 1798083113
transform 1 0 0 0 1 0
box 0 0 100 100
use ring_corner  ring_corner_1 ../../../layout/leaf
timestamp 1798083113
transform 1 0 700 0 1 0
box 0 0 100 100
use ring_corner  ring_corner_2 ../../../layout/leaf
timestamp 1798083113
transform 1 0 0 0 1 2500
box 0 0 100 100
use ring_corner  ring_corner_3 ../../../layout/leaf
timestamp 1798083113
transform 1 0 700 0 1 2500
box 0 0 100 100
use ring_straight  ring_straight_0 ../../../layout/leaf
timestamp 1798083113
transform 1 0 100 0 1 0
box 0 0 200 100
use ring_straight  ring_straight_1 ../../../layout/leaf
timestamp 1798083113
transform 1 0 100 0 1 2500
box 0 0 200 100
use ring_straight  ring_straight_2 ../../../layout/leaf
timestamp 1798083113
transform 1 0 300 0 1 0
box 0 0 200 100
use ring_straight  ring_straight_3 ../../../layout/leaf
timestamp 1798083113
transform 1 0 300 0 1 2500
box 0 0 200 100
use ring_straight  ring_straight_4 ../../../layout/leaf
timestamp 1798083113
transform 1 0 500 0 1 0
box 0 0 200 100
use ring_straight  ring_straight_5 ../../../layout/leaf
timestamp 1798083113
transform 1 0 500 0 1 2500
box 0 0 200 100
use ring_straight  ring_straight_6 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 300
box 0 0 200 100
use ring_straight  ring_straight_7 ../../../layout/leaf
timestamp 1798083113
transform 0 1 700 -1 0 300
box 0 0 200 100
use ring_straight  ring_straight_8 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 500
box 0 0 200 100
use ring_straight  ring_straight_9 ../../../layout/leaf
timestamp 1798083113
transform 0 1 700 -1 0 500
box 0 0 200 100
use ring_straight  ring_straight_10 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 700
box 0 0 200 100
use ring_straight  ring_straight_11 ../../../layout/leaf
timestamp 1798083113
transform 0 1 700 -1 0 700
box 0 0 200 100
use ring_straight  ring_straight_12 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 900
box 0 0 200 100
use ring_straight  ring_straight_13 ../../../layout/leaf
timestamp 1798083113
transform 0 1 700 -1 0 900
box 0 0 200 100
use ring_straight  ring_straight_14 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 1100
box 0 0 200 100
use ring_straight  ring_straight_15 ../../../layout/leaf
timestamp 1798083113
transform 0 1 700 -1 0 1100
box 0 0 200 100
use ring_straight  ring_straight_16 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 1300
box 0 0 200 100
use ring_straight  ring_straight_17 ../../../layout/leaf
timestamp 1798083113
transform 0 1 700 -1 0 1300
box 0 0 200 100
use ring_straight  ring_straight_18 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 1500
box 0 0 200 100
use ring_straight  ring_straight_19 ../../../layout/leaf
timestamp 1798083113
transform 0 1 700 -1 0 1500
box 0 0 200 100
use ring_straight  ring_straight_20 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 1700
box 0 0 200 100
use ring_straight  ring_straight_21 ../../../layout/leaf
timestamp 1798083113
transform 0 1 700 -1 0 1700
box 0 0 200 100
use ring_straight  ring_straight_22 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 1900
box 0 0 200 100
use ring_straight  ring_straight_23 ../../../layout/leaf
timestamp 1798083113
transform 0 1 700 -1 0 1900
box 0 0 200 100
use ring_straight  ring_straight_24 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 2100
box 0 0 200 100
use ring_straight  ring_straight_25 ../../../layout/leaf
timestamp 1798083113
transform 0 1 700 -1 0 2100
box 0 0 200 100
use ring_straight  ring_straight_26 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 2300
box 0 0 200 100
use ring_straight  ring_straight_27 ../../../layout/leaf
timestamp 1798083113
transform 0 1 700 -1 0 2300
box 0 0 200 100
use ring_straight  ring_straight_28 ../../../layout/leaf
timestamp 1798083113
transform 0 1 0 -1 0 2500
box 0 0 200 100
use ring_straight  ring_straight_29 ../../../layout/leaf
timestamp 1798083113
transform 0 1 700 -1 0 2500
box 0 0 200 100
<< labels >>
rlabel metal1 190 5 210 15 0 VSS
<< end >>
