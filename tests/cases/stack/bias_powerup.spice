stack_clamp_3v3 Nbias and mid after a power-up, against the bias bench's op

* The ramp bench's 100 us power-up, then held to 500 us. Nbias settles
* with a time constant of about 40 us on the prototype.
.options klu
Xdut vdd 0 stack_clamp_3v3
Vdd vdd 0 pwl(0 0 100u {vdd})

.control
set num_threads=1
save v(vdd) v(xdut.nbias) v(xdut.mid)
tran 1u 500u 0 2u
let last = length(v(vdd)) - 1
let nbias_ratio = v(xdut.nbias)[last] / v(vdd)[last]
let mid_ratio = v(xdut.mid)[last] / v(vdd)[last]
echo "nbias_ratio = $&nbias_ratio"
echo "mid_ratio = $&mid_ratio"
.endc
.end
