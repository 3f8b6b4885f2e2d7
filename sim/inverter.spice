DC transfer of the inverter unit cell, unloaded, on 1.2 V

.include setup.spice

Vdd vdd 0 1.2
Vin in 0 dc 0
Xpfet out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l={lp} m=2
Xnfet out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35

.control
set wr_singlescale
dc vin 0 1.2 0.001
let output = v(out)
wrdata transfer.data output
.endc

.end
