magic
tech sky130A
magscale 1 2
timestamp 1798164066
<< checkpaint >>
rect -1260 -1260 1598 5428
<< mvpsubdiff >>
rect 200 4024 262 4048
rect 200 72 214 4024
rect 248 72 262 4024
rect 200 48 262 72
<< mvpsubdiffcont >>
rect 214 72 248 4024
<< locali >>
rect 0 4086 338 4168
rect 214 4024 248 4040
rect 214 56 248 72
<< viali >>
rect 214 72 248 4024
<< metal1 >>
rect 0 4094 338 4168
rect 201 4024 261 4036
rect 201 1996 214 4024
rect 248 1996 261 4024
rect 201 66 205 1996
rect 257 66 261 1996
rect 201 60 261 66
<< via1 >>
rect 205 72 214 1996
rect 214 72 248 1996
rect 248 72 257 1996
rect 205 66 257 72
<< metal2 >>
rect 0 2088 338 4048
rect 0 1996 338 2008
rect 0 20 50 1996
rect 288 20 338 1996
rect 0 0 338 20
<< via2 >>
rect 50 66 205 1996
rect 205 66 257 1996
rect 257 66 288 1996
rect 50 20 288 66
<< metal3 >>
rect 0 2088 338 4048
rect 0 1996 338 2008
rect 0 20 50 1996
rect 288 20 338 1996
rect 0 0 338 20
<< via3 >>
rect 50 20 288 1996
<< metal4 >>
rect 0 2088 338 4048
rect 0 1996 338 2008
rect 0 20 50 1996
rect 288 20 338 1996
rect 0 0 338 20
<< properties >>
string FIXED_BBOX 0 0 338 4168
string MASKHINTS_HVI 0 0 338 4168
<< end >>
