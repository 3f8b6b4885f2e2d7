stack_clamp_3v3 standby supply current

* An op from zero finds the steady state, because the stack holds no latch
* (see the bias bench).
.options klu
Xdut vdd 0 stack_clamp_3v3
Vdd vdd 0 {vdd}

.control
set num_threads=1
op
let idd_ua = -i(Vdd) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
