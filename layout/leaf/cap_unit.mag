magic
tech sky130A
magscale 1 2
timestamp 1798083094
<< nmos >>
rect 164 160 2164 2160
<< ndiff >>
rect 64 2148 164 2160
rect 64 172 84 2148
rect 118 172 164 2148
rect 64 160 164 172
rect 2164 2148 2264 2160
rect 2164 172 2210 2148
rect 2244 172 2264 2148
rect 2164 160 2264 172
<< ndiffc >>
rect 84 172 118 2148
rect 2210 172 2244 2148
<< psubdiff >>
rect 0 57 2328 80
rect 0 23 24 57
rect 2304 23 2328 57
rect 0 0 2328 23
<< psubdiffcont >>
rect 24 23 2304 57
<< poly >>
rect 164 2266 2164 2290
rect 164 2232 194 2266
rect 2134 2232 2164 2266
rect 164 2160 2164 2232
rect 164 130 2164 160
<< polycont >>
rect 194 2232 2134 2266
<< locali >>
rect 0 2266 2328 2320
rect 0 2232 194 2266
rect 2134 2232 2328 2266
rect 0 2210 2328 2232
rect 84 2148 118 2164
rect 84 156 118 172
rect 2210 2148 2244 2164
rect 2210 156 2244 172
rect 0 57 2328 80
rect 0 23 24 57
rect 2304 23 2328 57
rect 0 0 2328 23
<< viali >>
rect 194 2232 2134 2266
rect 84 172 118 2148
rect 2210 172 2244 2148
rect 24 23 2304 57
<< metal1 >>
rect 0 2266 2328 2320
rect 0 2232 194 2266
rect 2134 2232 2328 2266
rect 0 2200 2328 2232
rect 78 2148 124 2160
rect 78 172 84 2148
rect 118 172 124 2148
rect 78 120 124 172
rect 2204 2148 2250 2160
rect 2204 172 2210 2148
rect 2244 172 2250 2148
rect 2204 120 2250 172
rect 0 57 2328 120
rect 0 23 24 57
rect 2304 23 2328 57
rect 0 0 2328 23
<< properties >>
string FIXED_BBOX 0 0 2328 2320
<< end >>
