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
