clamp_3v3 power-up ramp: peak supply current

* VDD ramps from 0 to {vdd} in 100 us. The whole supply current is taken,
* which bounds the clamp current from above, so clamp_peak_ma never reads low.
* KLU solves the extracted block, with its ten thousand or so wiring
* resistors, about seven times faster than ngspice's default solver.
.options klu
Xdut vdd 0 clamp_3v3
Vdd vdd 0 pwl(0 0 100u {vdd})

.control
set num_threads=1
save i(Vdd)
tran 0.5u 110u 0 0.5u
let supply = -i(Vdd)
let clamp_peak_ma = vecmax(supply) * 1e3
echo "clamp_peak_ma = $&clamp_peak_ma"
.endc
.end
