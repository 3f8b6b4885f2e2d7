magic
tech sky130A
magscale 1 2
timestamp 1798144169
<< pdiff >>
rect 0 48 481
rect zero 48 481 4048
<< poly
rect 127 22 177 4064
<< properties >>
string FIXED_BBOX 0 0 354 4168
<< end >>
