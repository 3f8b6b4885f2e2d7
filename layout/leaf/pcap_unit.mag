magic
tech sky130A
magscale 1 2
timestamp 1798143975
<< checkpaint >>
rect -1260 -1260 3438 3550
<< nwell >>
rect 0 0 2178 2290
<< pmos >>
rect 89 158 2089 2158
<< pdiff >>
rect 36 2146 89 2158
rect 36 170 44 2146
rect 78 170 89 2146
rect 36 158 89 170
rect 2089 2146 2142 2158
rect 2089 170 2100 2146
rect 2134 170 2142 2146
rect 2089 158 2142 170
<< pdiffc >>
rect 44 170 78 2146
rect 2100 170 2134 2146
<< nsubdiff >>
rect 36 87 2142 104
rect 36 53 60 87
rect 2118 53 2142 87
rect 36 36 2142 53
<< nsubdiffcont >>
rect 60 53 2118 87
<< poly >>
rect 89 2244 2089 2260
rect 89 2210 109 2244
rect 2069 2210 2089 2244
rect 89 2158 2089 2210
rect 89 132 2089 158
<< polycont >>
rect 109 2210 2069 2244
<< locali >>
rect 93 2210 109 2244
rect 2069 2210 2085 2244
rect 44 2146 78 2162
rect 44 104 78 170
rect 2100 2146 2134 2162
rect 2100 104 2134 170
rect 0 87 2178 104
rect 0 53 60 87
rect 2118 53 2178 87
rect 0 36 2178 53
<< viali >>
rect 109 2210 2069 2244
rect 44 170 78 2146
rect 2100 170 2134 2146
rect 60 53 2118 87
<< metal1 >>
rect 0 2244 2178 2290
rect 0 2210 109 2244
rect 2069 2210 2178 2244
rect 0 2190 2178 2210
rect 38 2146 84 2158
rect 38 170 44 2146
rect 78 170 84 2146
rect 38 120 84 170
rect 2094 2146 2140 2158
rect 2094 170 2100 2146
rect 2134 170 2140 2146
rect 2094 120 2140 170
rect 0 87 2178 120
rect 0 53 60 87
rect 2118 53 2178 87
rect 0 0 2178 53
<< properties >>
string FIXED_BBOX 0 0 2178 2290
<< end >>
