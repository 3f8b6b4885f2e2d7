magic
tech sky130A
magscale 1 2
timestamp 1798144169
<< checkpaint >>
rect -1296 -1260 1777 5428
<< nwell >>
rect -36 0 517 4168
<< pmos >>
rect 127 48 177 4048
rect 304 48 354 4048
<< pdiff >>
rect 0 4036 127 4048
rect 0 60 12 4036
rect 46 60 81 4036
rect 115 60 127 4036
rect 0 48 127 60
rect 177 4036 304 4048
rect 177 60 189 4036
rect 223 60 258 4036
rect 292 60 304 4036
rect 177 48 304 60
rect 354 4036 481 4048
rect 354 60 366 4036
rect 400 60 435 4036
rect 469 60 481 4036
rect 354 48 481 60
<< pdiffc >>
rect 12 60 46 4036
rect 81 60 115 4036
rect 189 60 223 4036
rect 258 60 292 4036
rect 366 60 400 4036
rect 435 60 469 4036
<< poly >>
rect 0 4130 481 4168
rect 0 4096 224 4130
rect 258 4096 481 4130
rect 0 4064 481 4096
rect 127 4048 177 4064
rect 304 4048 354 4064
rect 127 22 177 48
rect 304 22 354 48
<< polycont >>
rect 224 4096 258 4130
<< locali >>
rect 0 4134 481 4168
rect 0 4100 135 4134
rect 169 4130 312 4134
rect 169 4100 224 4130
rect 0 4096 224 4100
rect 258 4100 312 4130
rect 346 4100 481 4134
rect 258 4096 481 4100
rect 0 4086 481 4096
rect 10 4036 117 4052
rect 46 60 81 4036
rect 10 44 117 60
rect 187 4036 294 4052
rect 223 60 258 4036
rect 187 44 294 60
rect 364 4036 471 4052
rect 400 60 435 4036
rect 364 44 471 60
<< viali >>
rect 135 4100 169 4134
rect 312 4100 346 4134
rect 10 60 12 4036
rect 12 60 44 4036
rect 83 60 115 4036
rect 115 60 117 4036
rect 187 60 189 4036
rect 189 60 221 4036
rect 260 60 292 4036
rect 292 60 294 4036
rect 364 60 366 4036
rect 366 60 398 4036
rect 437 60 469 4036
rect 469 60 471 4036
<< metal1 >>
rect 0 4134 481 4168
rect 0 4100 135 4134
rect 169 4100 312 4134
rect 346 4100 481 4134
rect 0 4094 481 4100
rect 0 4036 127 4048
rect 0 1996 10 4036
rect 44 1996 83 4036
rect 117 1996 127 4036
rect 0 60 5 1996
rect 122 60 127 1996
rect 0 48 127 60
rect 175 4036 306 4048
rect 175 2100 182 4036
rect 299 2100 306 4036
rect 175 60 187 2100
rect 221 60 260 2100
rect 294 60 306 2100
rect 175 48 306 60
rect 354 4036 481 4048
rect 354 1996 364 4036
rect 398 1996 437 4036
rect 471 1996 481 4036
rect 354 60 359 1996
rect 476 60 481 1996
rect 354 48 481 60
<< via1 >>
rect 5 60 10 1996
rect 10 60 44 1996
rect 44 60 83 1996
rect 83 60 117 1996
rect 117 60 122 1996
rect 182 2100 187 4036
rect 187 2100 221 4036
rect 221 2100 260 4036
rect 260 2100 294 4036
rect 294 2100 299 4036
rect 359 60 364 1996
rect 364 60 398 1996
rect 398 60 437 1996
rect 437 60 471 1996
rect 471 60 476 1996
<< metal2 >>
rect 0 4036 481 4048
rect 0 2100 49 4036
rect 305 2100 481 4036
rect 0 2088 481 2100
rect 0 1996 481 2008
rect 0 60 5 1996
rect 305 60 359 1996
rect 476 60 481 1996
rect 0 20 49 60
rect 305 20 481 60
rect 0 0 481 20
<< via2 >>
rect 49 2100 182 4036
rect 182 2100 299 4036
rect 299 2100 305 4036
rect 49 60 122 1996
rect 122 60 305 1996
rect 49 20 305 60
<< metal3 >>
rect 0 4036 481 4048
rect 0 2100 45 4036
rect 309 2100 481 4036
rect 0 2088 481 2100
rect 0 1996 481 2008
rect 0 20 45 1996
rect 309 20 481 1996
rect 0 0 481 20
<< via3 >>
rect 45 2100 49 4036
rect 49 2100 305 4036
rect 305 2100 309 4036
rect 45 20 49 1996
rect 49 20 305 1996
rect 305 20 309 1996
<< metal4 >>
rect 0 4036 481 4048
rect 0 2100 45 4036
rect 309 2100 481 4036
rect 0 2088 481 2100
rect 0 1996 481 2008
rect 0 20 45 1996
rect 309 20 481 1996
rect 0 0 481 20
<< properties >>
string FIXED_BBOX 0 0 354 4168
<< end >>
