* One small nfet_01v8 in place of the block
.subckt probe d g s b
X1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends probe
