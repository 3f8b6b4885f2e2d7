stack_clamp_3v3 steady state at {vdd}: Nbias, mid and the voltage across every device

* Nbias and mid over VDD, and the largest gate-source or gate-drain,
* drain-source and body voltages of any MOS device, which the 1.8 V devices
* must keep within 1.98 V. mid is held only by leakage (of the clamp
* devices and of the lower predriver, which it supplies) and by its tie to
* Nbias, so its level is printed too.
* An op is the steady state here, because the stack holds no latch: nothing
* feeds back to the timer node or the upper chain, and the tie leaves mid
* one level to settle at. tests/stack_bias.test holds the op against a
* power-up at four corners.
* The device voltages are worked out from the named nets rather than from
* device probes, which extraction renumbers. Every MOS device of the
* schematic has a line below with its drain, gate, source and body nets,
* and tests/stack_bias.test fails when the netlist's devices and these lines
* differ. The resistors are poly on field oxide, so no 1.8 V limit applies
* to them and they are not listed.
.options klu
Xdut vdd 0 stack_clamp_3v3
* Without these starting points, the op at sf and -40 C with 3.6 V settled
* on nbias at -38 V, a solution of no physical circuit, and with the first
* five alone one extraction of the layout settled at ss and -40 C with
* Nbias at 5.4 V, so every inner net starts at its steady level. A nodeset
* only starts the Newton iterations there; the op still finds its own
* solution.
.nodeset v(xdut.nbias)={vdd / 2} v(xdut.mid)={vdd / 2} v(xdut.timer)={vdd}
+ v(xdut.gate_top)={vdd} v(xdut.gate_bottom)={vdd / 2}
+ v(xdut.upper1)={vdd / 2} v(xdut.upper2)={vdd} v(xdut.upper3)={vdd / 2} v(xdut.lower1)=0
+ v(xdut.upper1)={vdd / 2} v(xdut.upper2)={vdd} v(xdut.upper3)={vdd / 2} v(xdut.lower1)=0
Vdd vdd 0 {vdd}

.control
set num_threads=1
op
let v_vdd = v(vdd)
let v_vss = 0
let v_mid = v(xdut.mid)
let v_timer = v(xdut.timer)
let v_nbias = v(xdut.nbias)
let v_gate_top = v(xdut.gate_top)
let v_gate_bottom = v(xdut.gate_bottom)
let v_upper1 = v(xdut.upper1)
let v_upper2 = v(xdut.upper2)
let v_upper3 = v(xdut.upper3)
let v_lower1 = v(xdut.lower1)

* device() gives one device's gate oxide, drain-source and body voltages as
* a vector of three, and worst keeps the largest of each. A vector named like
* a parameter of define takes the parameter's place, hence the odd names.
compose oxide_part values 1 0 0
compose across_part values 0 1 0
compose body_part values 0 0 1
define larger(first_v, second_v) (first_v + second_v + abs(first_v - second_v)) / 2
define device(drain_v, gate_v, source_v, body_v) oxide_part * larger(abs(gate_v - drain_v), abs(gate_v - source_v)) + across_part * abs(drain_v - source_v) + body_part * larger(larger(abs(body_v - drain_v), abs(body_v - gate_v)), abs(body_v - source_v))
let worst = vector(3) * 0

* clamp stack
let worst = larger(worst, device(v_mid, v_gate_top, v_vdd, v_vdd))
let worst = larger(worst, device(v_vss, v_gate_bottom, v_mid, v_mid))

* timer capacitor and Nbias capacitor
let worst = larger(worst, device(v_timer, v_nbias, v_timer, v_timer))
let worst = larger(worst, device(v_vss, v_nbias, v_vss, v_vss))

* upper chain, VDD to Nbias
let worst = larger(worst, device(v_upper1, v_timer, v_vdd, v_vdd))
let worst = larger(worst, device(v_upper1, v_timer, v_nbias, v_nbias))
let worst = larger(worst, device(v_upper2, v_upper1, v_vdd, v_vdd))
let worst = larger(worst, device(v_upper2, v_upper1, v_nbias, v_nbias))
let worst = larger(worst, device(v_upper3, v_upper2, v_vdd, v_vdd))
let worst = larger(worst, device(v_upper3, v_upper2, v_nbias, v_nbias))
let worst = larger(worst, device(v_gate_top, v_upper3, v_vdd, v_vdd))
let worst = larger(worst, device(v_gate_top, v_upper3, v_nbias, v_nbias))

* lower predriver, mid to VSS
let worst = larger(worst, device(v_lower1, v_nbias, v_mid, v_mid))
let worst = larger(worst, device(v_lower1, v_nbias, v_vss, v_vss))
let worst = larger(worst, device(v_gate_bottom, v_lower1, v_mid, v_mid))
let worst = larger(worst, device(v_gate_bottom, v_lower1, v_vss, v_vss))

let nbias_ratio = v_nbias / v_vdd
let mid_ratio = v_mid / v_vdd
let oxide_max_v = worst[0]
let vds_max_v = worst[1]
let body_max_v = worst[2]
echo "nbias_ratio = $&nbias_ratio"
echo "mid_ratio = $&mid_ratio"
echo "oxide_max_v = $&oxide_max_v"
echo "vds_max_v = $&vds_max_v"
echo "body_max_v = $&body_max_v"
.endc
.end
