magic
tech sky130A
magscale 1 2
timestamp 1798164088
<< checkpaint >>
rect -1260 -1260 1766 3760
<< nwell >>
rect 0 1240 506 2500
<< mvnmos >>
rect 124 170 224 1170
<< mvpmos >>
rect 124 1310 224 2310
rect 282 1310 382 2310
<< mvndiff >>
rect 66 1158 124 1170
rect 66 182 78 1158
rect 112 182 124 1158
rect 66 170 124 182
rect 224 1158 282 1170
rect 224 182 236 1158
rect 270 182 282 1158
rect 224 170 282 182
<< mvpdiff >>
rect 66 2298 124 2310
rect 66 1322 78 2298
rect 112 1322 124 2298
rect 66 1310 124 1322
rect 224 2298 282 2310
rect 224 1322 236 2298
rect 270 1322 282 2298
rect 224 1310 282 1322
rect 382 2298 440 2310
rect 382 1322 394 2298
rect 428 1322 440 2298
rect 382 1310 440 1322
<< mvndiffc >>
rect 78 182 112 1158
rect 236 182 270 1158
<< mvpdiffc >>
rect 78 1322 112 2298
rect 236 1322 270 2298
rect 394 1322 428 2298
<< mvpsubdiff >>
rect 28 79 478 96
rect 28 45 60 79
rect 446 45 478 79
rect 28 28 478 45
<< mvnsubdiff >>
rect 66 2415 440 2432
rect 66 2381 90 2415
rect 416 2381 440 2415
rect 66 2364 440 2381
<< mvpsubdiffcont >>
rect 60 45 446 79
<< mvnsubdiffcont >>
rect 90 2381 416 2415
<< poly >>
rect 124 2310 224 2336
rect 282 2310 382 2336
rect 124 1290 224 1310
rect 282 1290 382 1310
rect 124 1246 382 1290
rect 124 1212 150 1246
rect 184 1212 382 1246
rect 124 1190 382 1212
rect 124 1170 224 1190
rect 124 144 224 170
<< polycont >>
rect 150 1212 184 1246
<< locali >>
rect 0 2415 506 2432
rect 0 2381 90 2415
rect 416 2381 506 2415
rect 0 2364 506 2381
rect 78 2298 112 2364
rect 78 1306 112 1322
rect 236 2298 270 2314
rect 236 1306 270 1322
rect 394 2298 428 2364
rect 394 1306 428 1322
rect 150 1246 184 1264
rect 150 1194 184 1212
rect 78 1158 112 1174
rect 78 96 112 182
rect 236 1158 270 1174
rect 236 166 270 182
rect 0 79 506 96
rect 0 45 60 79
rect 446 45 506 79
rect 0 28 506 45
<< viali >>
rect 90 2381 416 2415
rect 236 1322 270 2298
rect 150 1212 184 1246
rect 236 182 270 1158
rect 60 45 446 79
<< metal1 >>
rect 0 2415 506 2500
rect 0 2381 90 2415
rect 416 2381 506 2415
rect 0 2370 506 2381
rect 227 2298 279 2310
rect 227 1322 236 2298
rect 270 1322 279 2298
rect 124 1255 196 1265
rect 124 1203 134 1255
rect 186 1203 196 1255
rect 124 1193 196 1203
rect 227 1158 279 1322
rect 227 634 236 1158
rect 270 634 279 1158
rect 227 182 236 582
rect 270 182 279 582
rect 227 170 279 182
rect 0 79 506 120
rect 0 45 60 79
rect 446 45 506 79
rect 0 0 506 45
<< via1 >>
rect 134 1246 186 1255
rect 134 1212 150 1246
rect 150 1212 184 1246
rect 184 1212 186 1246
rect 134 1203 186 1212
rect 227 582 236 634
rect 236 582 270 634
rect 270 582 279 634
<< metal2 >>
rect 0 1255 506 1276
rect 0 1203 134 1255
rect 186 1203 506 1255
rect 0 1180 506 1203
rect 0 634 506 656
rect 0 582 227 634
rect 279 582 506 634
rect 0 560 506 582
<< properties >>
<< end >>
