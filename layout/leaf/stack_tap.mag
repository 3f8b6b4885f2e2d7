magic
tech sky130A
magscale 1 2
timestamp 1798144169
<< checkpaint >>
rect -1260 -1260 1560 5428
<< nwell >>
rect 0 0 300 4168
<< nsubdiff >>
rect 181 4024 246 4048
rect 181 72 197 4024
rect 231 72 246 4024
rect 181 48 246 72
<< nsubdiffcont >>
rect 197 72 231 4024
<< locali >>
rect 0 4086 300 4168
rect 197 4024 231 4040
rect 197 56 231 72
<< viali >>
rect 197 72 231 4024
<< metal1 >>
rect 0 4094 300 4168
rect 184 4024 244 4036
rect 184 1996 197 4024
rect 231 1996 244 4024
rect 184 66 188 1996
rect 240 66 244 1996
rect 184 60 244 66
<< via1 >>
rect 188 72 197 1996
rect 197 72 231 1996
rect 231 72 240 1996
rect 188 66 240 72
<< metal2 >>
rect 0 2088 300 4048
rect 0 1996 300 2008
rect 0 20 49 1996
rect 251 20 300 1996
rect 0 0 300 20
<< via2 >>
rect 49 66 188 1996
rect 188 66 240 1996
rect 240 66 251 1996
rect 49 20 251 66
<< metal3 >>
rect 0 2088 300 4048
rect 0 1996 300 2008
rect 0 20 45 1996
rect 255 20 300 1996
rect 0 0 300 20
<< via3 >>
rect 45 20 49 1996
rect 49 20 251 1996
rect 251 20 255 1996
<< metal4 >>
rect 0 2088 300 4048
rect 0 1996 300 2008
rect 0 20 45 1996
rect 255 20 300 1996
rect 0 0 300 20
<< properties >>
string FIXED_BBOX 0 0 300 4168
<< end >>
