magic
tech sky130A
magscale 1 2
timestamp 1798083113
<< checkpaint >>
rect -1260 -1260 1494 5428
<< nmos >>
rect 58 48 88 4048
rect 146 48 176 4048
<< ndiff >>
rect 0 4036 58 4048
rect 0 60 12 4036
rect 46 60 58 4036
rect 0 48 58 60
rect 88 4036 146 4048
rect 88 60 100 4036
rect 134 60 146 4036
rect 88 48 146 60
rect 176 4036 234 4048
rect 176 60 188 4036
rect 222 60 234 4036
rect 176 48 234 60
<< ndiffc >>
rect 12 60 46 4036
rect 100 60 134 4036
rect 188 60 222 4036
<< poly >>
rect 0 4120 234 4168
rect 0 4086 100 4120
rect 134 4086 234 4120
rect 0 4064 234 4086
rect 58 4048 88 4064
rect 146 4048 176 4064
rect 58 22 88 48
rect 146 22 176 48
<< polycont >>
rect 100 4086 134 4120
<< locali >>
rect 0 4134 234 4168
rect 0 4100 60 4134
rect 94 4120 140 4134
rect 94 4100 100 4120
rect 0 4086 100 4100
rect 134 4100 140 4120
rect 174 4100 234 4134
rect 134 4086 234 4100
rect 12 4036 46 4052
rect 12 44 46 60
rect 100 4036 134 4052
rect 100 44 134 60
rect 188 4036 222 4052
rect 188 44 222 60
<< viali >>
rect 60 4100 94 4134
rect 140 4100 174 4134
rect 12 60 46 4036
rect 100 60 134 4036
rect 188 60 222 4036
<< metal1 >>
rect 0 4134 234 4168
rect 0 4100 60 4134
rect 94 4100 140 4134
rect 174 4100 234 4134
rect 0 4094 234 4100
rect 3 4036 55 4048
rect 3 1996 12 4036
rect 46 1996 55 4036
rect 3 48 55 60
rect 91 4036 143 4048
rect 91 60 100 2100
rect 134 60 143 2100
rect 91 48 143 60
rect 179 4036 231 4048
rect 179 1996 188 4036
rect 222 1996 231 4036
rect 179 48 231 60
<< via1 >>
rect 3 60 12 1996
rect 12 60 46 1996
rect 46 60 55 1996
rect 91 2100 100 4036
rect 100 2100 134 4036
rect 134 2100 143 4036
rect 179 60 188 1996
rect 188 60 222 1996
rect 222 60 231 1996
<< metal2 >>
rect 0 4036 234 4048
rect 0 2100 88 4036
rect 146 2100 234 4036
rect 0 2088 234 2100
rect 0 1996 234 2008
rect 0 60 3 1996
rect 55 60 88 1996
rect 0 20 88 60
rect 146 60 179 1996
rect 231 60 234 1996
rect 146 20 234 60
rect 0 0 234 20
<< via2 >>
rect 88 2100 91 4036
rect 91 2100 143 4036
rect 143 2100 146 4036
rect 88 20 146 1996
<< metal3 >>
rect 0 4036 234 4048
rect 0 2100 84 4036
rect 150 2100 234 4036
rect 0 2088 234 2100
rect 0 1996 234 2008
rect 0 20 84 1996
rect 150 20 234 1996
rect 0 0 234 20
<< via3 >>
rect 84 2100 88 4036
rect 88 2100 146 4036
rect 146 2100 150 4036
rect 84 20 88 1996
rect 88 20 146 1996
rect 146 20 150 1996
<< metal4 >>
rect 0 4036 234 4048
rect 0 2100 84 4036
rect 150 2100 234 4036
rect 0 2088 234 2100
rect 0 1996 234 2008
rect 0 20 84 1996
rect 150 20 234 1996
rect 0 0 234 20
<< properties >>
string FIXED_BBOX 0 0 176 4168
<< end >>
