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
rect 459 60 493 4036
rect 527 60 561 4036
<< poly >>
rect 0 4120 572 4168
rect 0 4086 157 4120
rect 191 4086 381 4120
rect 415 4086 572 4120
rect 0 4064 572 4086
rect 124 4048 224 4064
rect 348 4048 448 4064
rect 124 22 224 48
rect 348 22 448 48
<< polycont >>
rect 157 4086 191 4120
rect 381 4086 415 4120
<< locali >>
rect 0 4134 572 4168
rect 0 4086 157 4134
rect 191 4086 381 4134
rect 415 4086 572 4134
rect 9 4036 115 4052
rect 45 60 79 4036
rect 9 44 115 60
rect 233 4036 339 4052
rect 269 60 303 4036
rect 233 44 339 60
rect 457 4036 563 4052
rect 493 60 527 4036
rect 457 44 563 60
<< viali >>
rect 157 4120 191 4134
rect 157 4100 191 4120
rect 381 4120 415 4134
rect 381 4100 415 4120
rect 9 60 11 4036
rect 11 60 43 4036
rect 81 60 113 4036
rect 113 60 115 4036
rect 233 60 235 4036
rect 235 60 267 4036
rect 305 60 337 4036
rect 337 60 339 4036
rect 457 60 459 4036
rect 459 60 491 4036
rect 529 60 561 4036
rect 561 60 563 4036
<< metal1 >>
rect 0 4134 572 4168
rect 0 4100 157 4134
rect 191 4100 381 4134
rect 415 4100 572 4134
rect 0 4094 572 4100
rect 0 4036 124 4048
rect 0 1996 9 4036
rect 43 1996 81 4036
rect 115 1996 124 4036
rect 0 60 5 1996
rect 119 60 124 1996
rect 0 48 124 60
rect 224 4036 348 4048
rect 224 2100 229 4036
rect 343 2100 348 4036
rect 224 60 233 2100
rect 267 60 305 2100
rect 339 60 348 2100
rect 224 48 348 60
rect 448 4036 572 4048
rect 448 1996 457 4036
rect 491 1996 529 4036
rect 563 1996 572 4036
rect 448 60 453 1996
rect 567 60 572 1996
rect 448 48 572 60
<< via1 >>
rect 5 60 9 1996
rect 9 60 43 1996
rect 43 60 81 1996
rect 81 60 115 1996
rect 115 60 119 1996
rect 229 2100 233 4036
rect 233 2100 267 4036
rect 267 2100 305 4036
rect 305 2100 339 4036
rect 339 2100 343 4036
rect 453 60 457 1996
rect 457 60 491 1996
rect 491 60 529 1996
rect 529 60 563 1996
rect 563 60 567 1996
<< metal2 >>
rect 0 4036 572 4048
rect 0 2100 50 4036
rect 398 2100 572 4036
rect 0 2088 572 2100
rect 0 1996 572 2008
rect 0 60 5 1996
rect 398 60 453 1996
rect 567 60 572 1996
rect 0 20 50 60
rect 398 20 572 60
rect 0 0 572 20
<< via2 >>
rect 50 2100 229 4036
rect 229 2100 343 4036
rect 343 2100 398 4036
rect 50 60 119 1996
rect 119 60 398 1996
rect 50 20 398 60
<< metal3 >>
rect 0 4036 572 4048
rect 0 2100 50 4036
rect 398 2100 572 4036
rect 0 2088 572 2100
rect 0 1996 572 2008
rect 0 20 50 1996
rect 398 20 572 1996
rect 0 0 572 20
<< via3 >>
rect 50 2100 398 4036
rect 50 20 398 1996
<< metal4 >>
rect 0 4036 572 4048
rect 0 2100 50 4036
rect 398 2100 572 4036
rect 0 2088 572 2100
rect 0 1996 572 2008
rect 0 20 50 1996
rect 398 20 572 1996
rect 0 0 572 20
<< properties >>
string FIXED_BBOX 0 0 448 4168
string MASKHINTS_HVI -37 0 609 4168
<< end >>
