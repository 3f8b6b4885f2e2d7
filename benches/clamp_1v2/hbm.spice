clamp_1v2 HBM discharge into VDD, chip unpowered

* 100 pF charged to {hbm_kv} kV, through 1.5 kOhm and 7.5 uH into VDD.
* uic starts every node of the block at 0 V, as in an unpowered chip. The
* run stops once VDD passes 10 V, far past any limit and past what the
* models describe, so a clamp that fails to hold prints a peak of at least
* 10 V instead of grinding on or voiding the run.
Xdut vdd 0 clamp_1v2
Chbm hv 0 100p
Rhbm hv series 1.5k
Lhbm series vdd 7.5u
.ic v(hv)={hbm_kv * 1000}

.control
set num_threads=1
save v(vdd) i(Lhbm)
stop when v(vdd) > 10
tran 0.1n 200n 0 0.5n uic
let vdd_peak_v = vecmax(v(vdd))
let ipeak_a = vecmax(i(Lhbm))
echo "vdd_peak_v = $&vdd_peak_v"
echo "ipeak_a = $&ipeak_a"
.endc
.end
