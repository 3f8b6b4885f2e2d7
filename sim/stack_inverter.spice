DC transfer of a first stage of stack_clamp_3v3, unloaded

.include setup.spice

Vdd vdd 0 {supply}
Vin in 0 dc 0
Xpfet out in vdd vdd sky130_fd_pr__pfet_01v8 w={pw} l={pl} m={pm}
Xnfet out in 0 0 sky130_fd_pr__nfet_01v8 w={nw} l={nl} m={nm}

.control
set wr_singlescale
dc vin 0 3.3 0.001
let output = v(out)
wrdata transfer.data output
.endc

.end
