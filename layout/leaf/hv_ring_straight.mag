magic
tech sky130A
magscale 1 2
timestamp 1798164066
<< checkpaint >>
rect -1260 -1260 1660 1460
<< mvpsubdiff >>
rect 0 151 400 200
rect 0 49 47 151
rect 353 49 400 151
rect 0 0 400 49
<< mvpsubdiffcont >>
rect 47 49 353 151
<< locali >>
rect 0 153 400 200
rect 0 47 39 153
rect 361 47 400 153
rect 0 0 400 47
<< viali >>
rect 39 151 361 153
rect 39 49 47 151
rect 47 49 353 151
rect 353 49 361 151
rect 39 47 361 49
<< metal1 >>
rect 0 153 400 200
rect 0 47 39 153
rect 361 47 400 153
rect 0 0 400 47
<< properties >>
string FIXED_BBOX 0 0 400 200
<< end >>
