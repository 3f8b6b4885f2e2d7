nfet_01v8 drain current under mismatch, for the seed tests of tests/mc.test

* Below threshold, where the current follows a shift of the threshold closely.
Xprobe d g 0 0 probe
Vd d 0 {vdd}
Vg g 0 0.5

.control
set num_threads=1
op
let id_na = -i(Vd) * 1e9
echo "id_na = $&id_na"
.endc
.end
