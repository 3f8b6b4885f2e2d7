magic
tech sky130A
magscale 1 2
timestamp 1798144169
<< checkpaint >>
rect -1296 -1296 1696 1496
<< nwell >>
rect -36 -36 436 236
<< nsubdiff >>
rect 0 151 400 200
rect 0 49 47 151
rect 353 49 400 151
rect 0 0 400 49
<< nsubdiffcont >>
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
