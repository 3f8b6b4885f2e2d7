DC transfer of the thick-oxide inverter unit cell, unloaded, on 3.3 V

.include setup.spice

Vdd vdd 0 3.3
Vin in 0 dc 0
Xpfet out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l={lp} m=2
Xnfet out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5

.control
set wr_singlescale
dc vin 0 3.3 0.001
let output = v(out)
wrdata transfer.data output
.endc

.end
