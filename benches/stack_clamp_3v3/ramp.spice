stack_clamp_3v3 power-up ramp: peak supply current

* VDD ramps from 0 to {vdd} in 100 us. The whole supply current is taken,
* which bounds the current through the stack from above, so clamp_peak_ma
* never reads low. No row holds it yet.
.options klu
Xdut vdd 0 stack_clamp_3v3
Vdd vdd 0 pwl(0 0 100u {vdd})

.control
set num_threads=1
save i(Vdd)
tran 1u 110u 0 1u
let supply = -i(Vdd)
let clamp_peak_ma = vecmax(supply) * 1e3
echo "clamp_peak_ma = $&clamp_peak_ma"
.endc
.end
