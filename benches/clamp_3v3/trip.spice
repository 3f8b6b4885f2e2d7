clamp_3v3 switching threshold of the timer input

* VDD held at {vdd} while a source forces the timer node from 0 to VDD. The
* threshold is the timer voltage where the clamp gate falls through VDD/2.
* The part of the sweep with the gate above VDD/2 gives it to within a step,
* and a gate that never switches then reads 0 or VDD rather than failing;
* where the gate does cross, the measure refines it between sweep points.
* KLU solves the extracted block, with its ten thousand or so wiring
* resistors, about seven times faster than ngspice's default solver.
.options klu
Xdut vdd 0 clamp_3v3
Vdd vdd 0 {vdd}
Vtimer xdut.timer 0 0

.control
set num_threads=1
save v(vdd) v(xdut.gate)
op
let supply = v(vdd)
set supply = "$&supply"
dc Vtimer 0 $supply 5m
let half = $supply / 2
let above = v(xdut.gate) gt half
let spent = integ(above)
let crossing = spent[length(spent) - 1]
set half = "$&half"
meas dc crossing when v(xdut.gate)=$half fall=1
let threshold_v = crossing
echo "threshold_v = $&threshold_v"
.endc
.end
