magic
tech sky130A
magscale 1 2
timestamp 1798164066
<< checkpaint >>
rect -1260 -1260 1832 5428
<< mvnmos >>
rect 124 48 224 4048
rect 348 48 448 4048
<< mvndiff >>
rect 0 4036 124 4048
rect 0 60 11 4036
rect 45 60 79 4036
rect 113 60 124 4036
rect 0 48 124 60
rect 224 4036 348 4048
rect 224 60 235 4036
rect 269 60 303 4036
rect 337 60 348 4036
rect 224 48 348 60
rect 448 4036 572 4048
rect 448 60 459 4036
rect 493 60 527 4036
rect 561 60 572 4036
rect 448 48 572 60
<< mvndiffc >>
rect 11 60 45 4036
rect 79 60 113 4036
rect 235 60 269 4036
rect 303 60 337 4036
