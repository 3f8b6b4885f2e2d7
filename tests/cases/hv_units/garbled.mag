magic
tech sky130A
magscale 1 2
timestamp 1798164088
<< checkpaint >>
rect -1260 -1260 1708 3760
<< nwell >>
rect 0 1240 448 2500
<< mvpmos >>
124 1310 324 1510
<< mvpdiff >>
rect 66 1498 124 1510
rect 66 1322 78 1498
rect 112 1322 124 1498
rect 66 1310 124 1322
rect 324 1498 382 1510
rect 324 1322 336 1498
rect 370 1322 382 1498
rect 324 1310 382 1322
<< mvpdiffc >>
rect 78 1322 112 1498
rect 336 1322 370 1498
<< mvpsubdiff >>
rect 28 79 420 96
rect 28 45 60 79
rect 388 45 420 79
rect 28 28 420 45
<< mvnsubdiff >>
rect 66 2415 382 2432
rect 66 2381 90 2415
rect 358 2381 382 2415
rect 66 2364 382 2381
<< mvpsubdiffcont >>
rect 60 45 388 79
<< mvnsubdiffcont >>
rect 90 2381 358 2415
<< poly >>
rect 124 1510 324 1536
rect 124 1246 324 1310
rect 124 1212 150 1246
rect 184 1212 324 1246
rect 124 1190 324 1212
<< polycont >>
rect 150 1212 184 1246
<< locali >>
rect 0 2415 448 2432
rect 0 2381 90 2415
rect 358 2381 448 2415
rect 0 2364 448 2381
rect 78 1498 112 2364
rect 78 1306 112 1322
rect 336 1498 370 1514
rect 336 1306 370 1322
rect 150 1246 184 1264
rect 150 1194 184 1212
rect 0 79 448 96
rect 0 45 60 79
rect 388 45 448 79
rect 0 28 448 45
<< viali >>
rect 90 2381 358 2415
rect 336 1322 370 1498
rect 150 1212 184 1246
rect 60 45 388 79
<< metal1 >>
rect 0 2415 448 2500
rect 0 2381 90 2415
rect 358 2381 448 2415
rect 0 2370 448 2381
rect 327 1498 379 1510
rect 327 1322 336 1498
rect 370 1322 379 1498
rect 141 1246 193 1262
rect 141 1212 150 1246
rect 184 1212 193 1246
rect 141 634 193 1212
rect 327 1255 379 1322
rect 327 1193 379 1203
rect 141 570 193 582
rect 0 79 448 120
rect 0 45 60 79
rect 388 45 448 79
rect 0 0 448 45
<< via1 >>
rect 327 1203 379 1255
rect 141 582 193 634
<< metal2 >>
rect 0 1255 448 1276
rect 0 1203 327 1255
rect 379 1203 448 1255
rect 0 1180 448 1203
rect 0 634 448 656
rect 0 582 141 634
rect 193 582 448 634
rect 0 560 448 582
<< properties >>
string FIXED_BBOX 0 0 448 2500
<< end >>
