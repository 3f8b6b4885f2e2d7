magic
tech sky130A
magscale 1 2
timestamp 1798083154
<< checkpaint >>
rect -1260 -1260 1580 3764
<< nwell >>
rect 0 1240 320 2504
<< pmoslvt >>
rect 116 1320 186 1520
<< pdiff >>
rect 36 1508 116 1520
rect 36 1332 59 1508
rect 93 1332 116 1508
rect 36 1320 116 1332
rect 186 1508 266 1520
rect 186 1332 209 1508
rect 243 1332 266 1508
rect 186 1320 266 1332
<< pdiffc >>
rect 59 1332 93 1508
rect 209 1332 243 1508
<< psubdiff >>
rect 28 79 292 96
rect 28 45 60 79
rect 260 45 292 79
rect 28 28 292 45
<< nsubdiff >>
rect 36 2451 284 2468
rect 36 2417 60 2451
rect 260 2417 284 2451
rect 36 2400 284 2417
<< psubdiffcont >>
rect 60 45 260 79
<< nsubdiffcont >>
rect 60 2417 260 2451
<< poly >>
rect 116 1520 186 1546
rect 116 1284 186 1320
rect 40 1257 186 1284
rect 40 1223 60 1257
rect 94 1223 186 1257
rect 40 1196 186 1223
<< polycont >>
rect 60 1223 94 1257
<< locali >>
rect 0 2451 320 2468
rect 0 2417 60 2451
rect 260 2417 320 2451
rect 0 2400 320 2417
rect 59 1508 93 2400
rect 59 1316 93 1332
rect 209 1508 243 1524
rect 209 1316 243 1332
rect 43 1257 111 1274
rect 43 1223 60 1257
rect 94 1223 111 1257
rect 43 1206 111 1223
rect 0 79 320 96
rect 0 45 60 79
rect 260 45 320 79
rect 0 28 320 45
<< viali >>
rect 60 2417 260 2451
rect 209 1332 243 1508
rect 60 1223 94 1257
rect 60 45 260 79
<< metal1 >>
rect 0 2451 320 2504
rect 0 2417 60 2451
rect 260 2417 320 2451
rect 0 2384 320 2417
rect 200 1508 252 1520
rect 200 1332 209 1508
rect 243 1332 252 1508
rect 51 1257 103 1276
rect 51 1223 60 1257
rect 94 1223 103 1257
rect 51 634 103 1223
rect 200 1266 252 1332
rect 200 1204 252 1214
rect 51 570 103 582
rect 0 79 320 120
rect 0 45 60 79
rect 260 45 320 79
rect 0 0 320 45
<< via1 >>
rect 200 1214 252 1266
rect 51 582 103 634
<< metal2 >>
rect 0 1266 320 1288
rect 0 1214 200 1266
rect 252 1214 320 1266
rect 0 1192 320 1214
rect 0 634 320 656
rect 0 582 51 634
rect 103 582 320 634
rect 0 560 320 582
<< properties >>
string FIXED_BBOX 0 0 320 2504
<< end >>
