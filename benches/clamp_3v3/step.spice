clamp_3v3 supply step: clamp on-time

* VDD steps from 0 to {vdd} in 10 ns from a stiff source. The on-time is
* the time the clamp gate spends above half the supply, so a gate that
* never rises gives 0 rather than a failed measure.
* KLU solves the extracted block, with its ten thousand or so wiring
* resistors, about seven times faster than ngspice's default solver.
.options klu
Xdut vdd 0 clamp_3v3
Vdd vdd 0 pwl(0 0 10n {vdd})

.control
set num_threads=1
save v(vdd) v(xdut.gate)
tran 5n 5u 0 10n
let half = v(vdd)[length(v(vdd)) - 1] / 2
let above = v(xdut.gate) gt half
let spent = integ(above)
let on_time_us = spent[length(spent) - 1] * 1e6
echo "on_time_us = $&on_time_us"
.endc
.end
