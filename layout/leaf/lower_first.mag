magic
tech sky130A
magscale 1 2
timestamp 1798143975
<< checkpaint >>
rect -1269 -20 1585 3920
rect -1260 -1260 1576 -20
<< nwell >>
rect -9 1240 325 2660
<< nmos >>
rect 80 160 130 1160
<< pmos >>
rect 80 1490 130 2490
rect 186 1490 236 2490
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
rect 130 2478 186 2490
rect 130 1502 141 2478
rect 175 1502 186 2478
rect 130 1490 186 1502
rect 236 2478 289 2490
rect 236 1502 247 2478
rect 281 1502 289 2478
rect 236 1490 289 1502
<< ndiffc >>
rect 35 172 69 1148
rect 141 172 175 1148
<< pdiffc >>
rect 35 1502 69 2478
rect 141 1502 175 2478
rect 247 1502 281 2478
<< psubdiff >>
rect 27 79 289 96
rect 27 45 51 79
rect 265 45 289 79
rect 27 28 289 45
<< nsubdiff >>
rect 27 2607 289 2624
rect 27 2573 51 2607
rect 265 2573 289 2607
rect 27 2556 289 2573
<< psubdiffcont >>
rect 51 45 265 79
<< nsubdiffcont >>
rect 51 2573 265 2607
<< poly >>
rect 80 2490 130 2516
rect 186 2490 236 2516
rect 80 1260 130 1490
rect 186 1260 236 1490
rect 25 1244 236 1260
rect 25 1210 35 1244
rect 69 1210 236 1244
rect 25 1194 236 1210
rect 80 1160 130 1194
rect 80 134 130 160
<< polycont >>
rect 35 1210 69 1244
<< locali >>
rect 0 2607 316 2624
rect 0 2573 51 2607
rect 265 2573 316 2607
rect 0 2556 316 2573
rect 35 2478 69 2556
rect 35 1486 69 1502
rect 141 2478 175 2494
rect 141 1486 175 1502
rect 247 2478 281 2556
rect 247 1486 281 1502
rect 19 1244 85 1248
rect 19 1210 35 1244
rect 69 1210 85 1244
rect 19 1206 85 1210
rect 35 1148 69 1164
rect 35 96 69 172
rect 141 1148 175 1164
rect 141 156 175 172
rect 0 79 316 96
rect 0 45 51 79
rect 265 45 316 79
rect 0 28 316 45
<< viali >>
rect 51 2573 265 2607
rect 35 1502 69 2478
rect 141 1502 175 2478
rect 247 1502 281 2478
rect 35 1210 69 1244
rect 35 172 69 1148
rect 141 172 175 1148
rect 51 45 265 79
<< metal1 >>
rect 0 2607 316 2660
rect 0 2573 51 2607
rect 265 2573 316 2607
rect 0 2540 316 2573
rect 29 2478 75 2540
rect 29 1502 35 2478
rect 69 1502 75 2478
rect 29 1490 75 1502
rect 135 2478 181 2490
rect 135 1502 141 2478
rect 175 1502 181 2478
rect 26 1253 78 1259
rect 26 1195 78 1201
rect 29 1148 75 1160
rect 29 172 35 1148
rect 69 172 75 1148
rect 135 1148 181 1502
rect 241 2478 287 2540
rect 241 1502 247 2478
rect 281 1502 287 2478
rect 241 1490 287 1502
rect 135 640 141 1148
rect 132 634 141 640
rect 175 640 181 1148
rect 175 634 184 640
rect 132 576 141 582
rect 29 120 75 172
rect 135 172 141 576
rect 175 576 184 582
rect 175 172 181 576
rect 135 160 181 172
rect 0 79 316 120
rect 0 45 51 79
rect 265 45 316 79
rect 0 0 316 45
<< via1 >>
rect 26 1244 78 1253
rect 26 1210 35 1244
rect 35 1210 69 1244
rect 69 1210 78 1244
rect 26 1201 78 1210
rect 132 582 141 634
rect 141 582 175 634
rect 175 582 184 634
<< metal2 >>
rect 0 1253 316 1276
rect 0 1201 26 1253
rect 78 1201 316 1253
rect 0 1180 316 1201
rect 0 634 316 656
rect 0 582 132 634
rect 184 582 316 634
rect 0 560 316 582
<< properties >>
string FIXED_BBOX 0 0 316 2660
<< end >>
