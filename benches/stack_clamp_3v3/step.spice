stack_clamp_3v3 supply step: clamp on-time

* VDD steps from 0 to {vdd} in 10 ns from a stiff source. The on-time is
* the time the top clamp gate spends below half the supply, so a gate that
* never falls there gives 0 rather than a failed measure. bottom_on_us is
* the same for the bottom gate against half of mid, printed though no row
* holds it: the bottom device must stay on for as long as the top one.
* The run ends at 5 us, so an on-time reads at most about 5 us; the
* 20 ns step puts the figure within about 20 ns.
.options klu
Xdut vdd 0 stack_clamp_3v3
Vdd vdd 0 pwl(0 0 10n {vdd})

.control
set num_threads=1
save v(vdd) v(xdut.gate_top) v(xdut.gate_bottom) v(xdut.mid)
tran 10n 5u 0 20n
let half = v(vdd)[length(v(vdd)) - 1] / 2
let below = v(xdut.gate_top) lt half
let spent = integ(below)
let on_time_us = spent[length(spent) - 1] * 1e6
let bottom_below = v(xdut.gate_bottom) lt v(xdut.mid) / 2
let bottom_spent = integ(bottom_below)
let bottom_on_us = bottom_spent[length(bottom_spent) - 1] * 1e6
echo "on_time_us = $&on_time_us"
echo "bottom_on_us = $&bottom_on_us"
.endc
.end
