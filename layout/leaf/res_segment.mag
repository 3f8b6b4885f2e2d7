magic
tech sky130A
magscale 1 2
timestamp 1798083000
<< xpolycontact >>
rect 92 3060 162 3492
rect 92 60 162 492
<< xpolyres >>
rect 92 492 162 3060
<< viali >>
rect 108 3078 146 3474
rect 108 78 146 474
<< metal1 >>
rect 76 3474 178 3486
rect 76 3078 108 3474
rect 146 3078 178 3474
rect 76 3066 178 3078
rect 76 474 178 486
rect 76 78 108 474
rect 146 78 178 474
rect 76 66 178 78
<< properties >>
string FIXED_BBOX 0 0 254 3552
<< end >>
