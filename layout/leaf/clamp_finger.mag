magic
tech sky130A
magscale 1 2
timestamp 1798084080
<< checkpaint >>
rect -1260 -1260 1701 5428
<< nmos >>
rect 127 48 157 4048
rect 284 48 314 4048
<< ndiff >>
rect 0 4036 127 4048
rect 0 60 12 4036
rect 46 60 81 4036
rect 115 60 127 4036
rect 0 48 127 60
rect 157 4036 284 4048
rect 157 60 169 4036
rect 203 60 238 4036
rect 272 60 284 4036
rect 157 48 284 60
rect 314 4036 441 4048
rect 314 60 326 4036
rect 360 60 395 4036
rect 429 60 441 4036
rect 314 48 441 60
<< ndiffc >>
rect 12 60 46 4036
rect 81 60 115 4036
rect 169 60 203 4036
rect 238 60 272 4036
rect 326 60 360 4036
rect 395 60 429 4036
<< poly >>
rect 0 4120 441 4168
rect 0 4086 204 4120
rect 238 4086 441 4120
rect 0 4064 441 4086
rect 127 4048 157 4064
rect 284 4048 314 4064
rect 127 22 157 48
rect 284 22 314 48
<< polycont >>
rect 204 4086 238 4120
<< locali >>
rect 0 4134 441 4168
rect 0 4100 125 4134
rect 159 4120 282 4134
rect 159 4100 204 4120
rect 0 4086 204 4100
rect 238 4100 282 4120
rect 316 4100 441 4134
rect 238 4086 441 4100
rect 10 4036 117 4052
rect 46 60 81 4036
rect 10 44 117 60
rect 167 4036 274 4052
rect 203 60 238 4036
rect 167 44 274 60
rect 324 4036 431 4052
rect 360 60 395 4036
rect 324 44 431 60
<< viali >>
rect 125 4100 159 4134
rect 282 4100 316 4134
rect 10 60 12 4036
rect 12 60 44 4036
rect 83 60 115 4036
rect 115 60 117 4036
rect 167 60 169 4036
rect 169 60 201 4036
rect 240 60 272 4036
rect 272 60 274 4036
rect 324 60 326 4036
rect 326 60 358 4036
rect 397 60 429 4036
rect 429 60 431 4036
<< metal1 >>
rect 0 4134 441 4168
rect 0 4100 125 4134
rect 159 4100 282 4134
rect 316 4100 441 4134
rect 0 4094 441 4100
rect 0 4036 127 4048
rect 0 1996 10 4036
rect 44 1996 83 4036
rect 117 1996 127 4036
rect 0 60 5 1996
rect 57 60 70 1996
rect 122 60 127 1996
rect 0 48 127 60
rect 155 4036 286 4048
rect 155 2100 162 4036
rect 214 2100 227 4036
rect 279 2100 286 4036
rect 155 60 167 2100
rect 201 60 240 2100
rect 274 60 286 2100
rect 155 48 286 60
rect 314 4036 441 4048
rect 314 1996 324 4036
rect 358 1996 397 4036
rect 431 1996 441 4036
rect 314 60 319 1996
rect 371 60 384 1996
rect 436 60 441 1996
rect 314 48 441 60
<< via1 >>
rect 5 60 10 1996
rect 10 60 44 1996
rect 44 60 57 1996
rect 70 60 83 1996
rect 83 60 117 1996
rect 117 60 122 1996
rect 162 2100 167 4036
rect 167 2100 201 4036
rect 201 2100 214 4036
rect 227 2100 240 4036
rect 240 2100 274 4036
rect 274 2100 279 4036
rect 319 60 324 1996
rect 324 60 358 1996
rect 358 60 371 1996
rect 384 60 397 1996
rect 397 60 431 1996
rect 431 60 436 1996
<< metal2 >>
rect 0 4036 441 4048
rect 0 2100 49 4036
rect 279 2100 441 4036
rect 0 2088 441 2100
rect 0 1996 441 2008
rect 0 60 5 1996
rect 265 60 319 1996
rect 371 60 384 1996
rect 436 60 441 1996
rect 0 20 49 60
rect 265 20 441 60
rect 0 0 441 20
<< via2 >>
rect 49 2100 162 4036
rect 162 2100 214 4036
rect 214 2100 227 4036
rect 227 2100 265 4036
rect 49 60 57 1996
rect 57 60 70 1996
rect 70 60 122 1996
rect 122 60 265 1996
rect 49 20 265 60
<< metal3 >>
rect 0 4036 441 4048
rect 0 2100 45 4036
rect 269 2100 441 4036
rect 0 2088 441 2100
rect 0 1996 441 2008
rect 0 20 45 1996
rect 269 20 441 1996
rect 0 0 441 20
<< via3 >>
rect 45 2100 49 4036
rect 49 2100 265 4036
rect 265 2100 269 4036
rect 45 20 49 1996
rect 49 20 265 1996
rect 265 20 269 1996
<< metal4 >>
rect 0 4036 441 4048
rect 0 2100 45 4036
rect 269 2100 441 4036
rect 0 2088 441 2100
rect 0 1996 441 2008
rect 0 20 45 1996
rect 269 20 441 1996
rect 0 0 441 20
<< properties >>
string FIXED_BBOX 0 0 314 4168
<< end >>
