clamp_3v3 standby supply current

* The nodeset starts the op on the latched state (timer high, clamp off),
* the one a slow power-up leaves; an op from zero can land on either state.
* KLU solves the extracted block, with its ten thousand or so wiring
* resistors, about seven times faster than ngspice's default solver.
.options klu
Xdut vdd 0 clamp_3v3
Vdd vdd 0 {vdd}
.nodeset v(xdut.timer)={vdd} v(xdut.gate)=0

.control
set num_threads=1
op
let idd_ua = -i(Vdd) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
