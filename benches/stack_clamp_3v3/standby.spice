stack_clamp_3v3 standby supply current

* An op from zero finds the steady state, because the stack holds no latch
* (see the bias bench).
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
Vdd vdd 0 {vdd}

.control
set num_threads=1
op
let idd_ua = -i(Vdd) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
