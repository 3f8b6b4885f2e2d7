magic
tech sky130A
magscale 1 2
timestamp 1798143975
<< checkpaint >>
rect -1269 -20 1479 3920
rect -1260 -1260 1470 -20
<< nwell >>
rect -9 1240 219 2660
<< nmos >>
rect 80 160 130 1160
<< pmos >>
rect 80 1490 130 2490
<< ndiff >>
rect 27 1148 80 1160
rect 27 172 35 1148
rect 69 172 80 1148
rect 27 160 80 172
rect 130 1148 183 1160
rect 130 172 141 1148
rect 175 172 183 1148
rect 130 160 183 172
<< pdiff >>
rect 27 2478 80 2490
rect 27 1502 35 2478
rect 69 1502 80 2478
rect 27 1490 80 1502
rect 130 2478 183 2490
rect 130 1502 141 2478
rect 175 1502 183 2478
rect 130 1490 183 1502
<< ndiffc >>
rect 35 172 69 1148
rect 141 172 175 1148
<< pdiffc >>
rect 35 1502 69 2478
rect 141 1502 175 2478
<< psubdiff >>
rect 27 79 183 96
rect 27 45 51 79
