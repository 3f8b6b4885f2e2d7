magic
tech sky130A
magscale 1 2
timestamp 1798143975
<< checkpaint >>
rect -1269 -20 1582 3920
rect -1260 -1260 1573 -20
<< nwell >>
rect -9 1240 322 2660
<< nmos >>
rect 66 213 266 413
<< pmos >>
rect 66 1543 266 1743
<< ndiff >>
rect 66 458 266 466
rect 66 424 78 458
rect 254 424 266 458
rect 66 413 266 424
rect 66 202 266 213
rect 66 168 78 202
rect 254 168 266 202
rect 66 160 266 168
<< pdiff >>
rect 66 1788 266 1796
rect 66 1754 78 1788
rect 254 1754 266 1788
rect 66 1743 266 1754
rect 66 1532 266 1543
rect 66 1498 78 1532
rect 254 1498 266 1532
rect 66 1490 266 1498
<< ndiffc >>
rect 78 424 254 458
rect 78 168 254 202
<< pdiffc >>
rect 78 1754 254 1788
rect 78 1498 254 1532
<< psubdiff >>
rect 27 79 286 96
rect 27 45 51 79
rect 262 45 286 79
rect 27 28 286 45
<< nsubdiff >>
rect 27 2607 286 2624
rect 27 2573 51 2607
rect 262 2573 286 2607
rect 27 2556 286 2573
<< psubdiffcont >>
rect 51 45 262 79
<< nsubdiffcont >>
rect 51 2573 262 2607
<< poly >>
rect 21 1543 66 1743
rect 266 1543 292 1743
rect 21 1260 51 1543
rect 21 1244 75 1260
rect 21 1210 31 1244
rect 65 1210 75 1244
rect 21 1194 75 1210
rect 21 413 51 1194
rect 21 213 66 413
rect 266 213 292 413
<< polycont >>
rect 31 1210 65 1244
<< locali >>
rect 0 2607 313 2624
rect 0 2573 51 2607
rect 262 2573 313 2607
rect 0 2556 313 2573
rect 78 1788 254 2556
rect 62 1754 78 1788
rect 254 1754 270 1788
rect 62 1498 78 1532
rect 254 1498 270 1532
rect 15 1244 81 1248
rect 15 1210 31 1244
rect 65 1210 81 1244
rect 15 1206 81 1210
rect 62 424 78 458
rect 254 424 270 458
rect 62 168 78 202
rect 254 168 270 202
rect 78 96 254 168
rect 0 79 313 96
rect 0 45 51 79
rect 262 45 313 79
rect 0 28 313 45
<< viali >>
rect 51 2573 262 2607
rect 78 1754 254 1788
rect 78 1498 254 1532
rect 31 1210 65 1244
rect 78 424 254 458
rect 78 168 254 202
rect 51 45 262 79
<< metal1 >>
rect 0 2607 313 2660
rect 0 2573 51 2607
rect 262 2573 313 2607
rect 0 2540 313 2573
rect 72 1788 260 2540
rect 72 1754 78 1788
rect 254 1754 260 1788
rect 72 1742 260 1754
rect 72 1532 260 1544
rect 72 1498 78 1532
rect 254 1498 260 1532
rect 72 1486 260 1498
rect 22 1253 74 1259
rect 22 1195 74 1201
rect 208 634 260 1486
rect 208 470 260 582
rect 72 458 260 470
rect 72 424 78 458
rect 254 424 260 458
rect 72 412 260 424
rect 72 202 260 214
rect 72 168 78 202
rect 254 168 260 202
rect 72 120 260 168
rect 0 79 313 120
rect 0 45 51 79
rect 262 45 313 79
rect 0 0 313 45
<< via1 >>
rect 22 1244 74 1253
rect 22 1210 31 1244
rect 31 1210 65 1244
rect 65 1210 74 1244
rect 22 1201 74 1210
rect 208 582 260 634
<< metal2 >>
rect 0 1253 313 1276
rect 0 1201 22 1253
rect 74 1201 313 1253
rect 0 1180 313 1201
rect 0 634 313 656
rect 0 582 208 634
rect 260 582 313 634
rect 0 560 313 582
<< properties >>
string FIXED_BBOX 0 0 313 2660
<< end >>
