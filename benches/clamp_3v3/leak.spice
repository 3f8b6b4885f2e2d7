clamp_3v3 timer node with the oxide leak

* The 100 us power-up of the ramp bench, then 100 us held, with 1 uA from
* timer to VSS for the leak across the timer capacitor. An op alone can land
* on either state of the latch, so the node is read at the end of the run.
* KLU solves the extracted block, with its ten thousand or so wiring
* resistors, about seven times faster than ngspice's default solver.
.options klu
Xdut vdd 0 clamp_3v3
Vdd vdd 0 pwl(0 0 100u {vdd})
Ileak xdut.timer 0 1u

.control
set num_threads=1
save v(xdut.timer)
tran 0.5u 200u 0 1u
let timer_v = v(xdut.timer)[length(v(xdut.timer)) - 1]
echo "timer_v = $&timer_v"
.endc
.end
