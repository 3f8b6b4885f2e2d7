magic
tech sky130A
magscale 1 2
timestamp 1798083154
<< checkpaint >>
rect -1260 -1260 1972 3764
<< nwell >>
rect 0 1240 712 2504
<< pmoslvt >>
rect 116 1320 316 2320
rect 396 1320 596 2320
<< nmoslvt >>
rect 246 160 316 1160
<< ndiff >>
rect 166 1148 246 1160
rect 166 172 189 1148
rect 223 172 246 1148
rect 166 160 246 172
rect 316 1148 396 1160
rect 316 172 339 1148
rect 373 172 396 1148
rect 316 160 396 172
<< pdiff >>
rect 36 2308 116 2320
rect 36 1332 59 2308
rect 93 1332 116 2308
rect 36 1320 116 1332
rect 316 2308 396 2320
rect 316 1332 339 2308
rect 373 1332 396 2308
rect 316 1320 396 1332
rect 596 2308 676 2320
rect 596 1332 619 2308
rect 653 1332 676 2308
rect 596 1320 676 1332
<< ndiffc >>
rect 189 172 223 1148
rect 339 172 373 1148
<< pdiffc >>
rect 59 1332 93 2308
rect 339 1332 373 2308
rect 619 1332 653 2308
<< psubdiff >>
rect 28 79 684 96
rect 28 45 60 79
rect 652 45 684 79
rect 28 28 684 45
<< nsubdiff >>
rect 36 2451 676 2468
rect 36 2417 60 2451
rect 652 2417 676 2451
rect 36 2400 676 2417
<< psubdiffcont >>
rect 60 45 652 79
<< nsubdiffcont >>
rect 60 2417 652 2451
<< poly >>
rect 116 2320 316 2346
rect 396 2320 596 2346
rect 116 1280 316 1320
rect 396 1280 596 1320
rect 116 1257 596 1280
rect 116 1223 160 1257
rect 194 1223 596 1257
rect 116 1200 596 1223
rect 246 1160 316 1200
rect 246 134 316 160
<< polycont >>
rect 160 1223 194 1257
<< locali >>
rect 0 2451 712 2468
rect 0 2417 60 2451
rect 652 2417 712 2451
rect 0 2400 712 2417
rect 59 2308 93 2400
rect 59 1316 93 1332
rect 339 2308 373 2324
rect 339 1316 373 1332
rect 619 2308 653 2400
rect 619 1316 653 1332
rect 143 1257 211 1274
rect 143 1223 160 1257
rect 194 1223 211 1257
rect 143 1206 211 1223
rect 189 1148 223 1164
rect 189 96 223 172
rect 339 1148 373 1164
rect 339 156 373 172
rect 0 79 712 96
rect 0 45 60 79
rect 652 45 712 79
rect 0 28 712 45
<< viali >>
rect 60 2417 652 2451
rect 339 1332 373 2308
rect 160 1223 194 1257
rect 339 172 373 1148
rect 60 45 652 79
<< metal1 >>
rect 0 2451 712 2504
rect 0 2417 60 2451
rect 652 2417 712 2451
rect 0 2384 712 2417
rect 330 2308 382 2320
rect 330 1332 339 2308
rect 373 1332 382 2308
rect 141 1266 213 1276
rect 141 1214 151 1266
rect 203 1214 213 1266
rect 141 1204 213 1214
rect 330 1148 382 1332
rect 330 634 339 1148
rect 373 634 382 1148
rect 330 172 339 582
rect 373 172 382 582
rect 330 160 382 172
rect 0 79 712 120
rect 0 45 60 79
rect 652 45 712 79
rect 0 0 712 45
<< via1 >>
rect 151 1257 203 1266
rect 151 1223 160 1257
rect 160 1223 194 1257
rect 194 1223 203 1257
rect 151 1214 203 1223
rect 330 582 339 634
rect 339 582 373 634
rect 373 582 382 634
<< metal2 >>
rect 0 1266 712 1288
rect 0 1214 151 1266
rect 203 1214 712 1266
rect 0 1192 712 1214
rect 0 634 712 656
rect 0 582 330 634
rect 382 582 712 634
rect 0 560 712 582
<< properties >>
string FIXED_BBOX 0 0 712 2504
<< end >>
