magic
tech sky130A
magscale 1 2
timestamp 1798164408
<< checkpaint >>
rect -1260 2940 3590 5580
rect -1260 1380 3582 2940
rect -1260 -1260 3590 1380
<< mvnmos >>
rect 190 160 2190 4160
<< mvndiff >>
rect 132 4148 190 4160
rect 132 172 144 4148
rect 178 172 190 4148
rect 132 160 190 172
rect 2190 4148 2248 4160
rect 2190 172 2202 4148
rect 2236 172 2248 4148
rect 2190 160 2248 172
<< mvndiffc >>
rect 144 172 178 4148
rect 2202 172 2236 4148
<< mvpsubdiff >>
rect 0 4136 58 4160
rect 0 104 12 4136
rect 46 104 58 4136
rect 0 80 58 104
rect 0 57 2330 80
rect 0 23 24 57
rect 2306 23 2330 57
rect 0 0 2330 23
<< mvpsubdiffcont >>
rect 12 104 46 4136
rect 24 23 2306 57
<< poly >>
rect 190 4266 2190 4290
rect 190 4232 220 4266
rect 2160 4232 2190 4266
rect 190 4160 2190 4232
rect 190 134 2190 160
