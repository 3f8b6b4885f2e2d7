magic
tech sky130A
magscale 1 2
timestamp 1798164066
<< checkpaint >>
rect -1260 -1260 1460 1460
<< mvpsubdiff >>
rect 0 151 200 200
rect 0 49 49 151
rect 151 49 200 151
rect 0 0 200 49
<< mvpsubdiffcont >>
rect 49 49 151 151
<< locali >>
rect 0 153 200 200
rect 0 47 47 153
rect 153 47 200 153
rect 0 0 200 47
<< viali >>
rect 47 151 153 153
rect 47 49 49 151
rect 49 49 151 151
rect 151 49 153 151
rect 47 47 153 49
<< metal1 >>
rect 0 153 200 200
rect 0 47 47 153
rect 153 47 200 153
rect 0 0 200 47
<< properties >>
string FIXED_BBOX 0 0 200 200
<< end >>
