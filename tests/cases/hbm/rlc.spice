HBM network into a short: second simulation of the closed-form peak

* 100 pF at 2 kV through 1.5 kOhm and 7.5 uH into 1 milliohm
Chbm hv 0 100p
Rhbm hv series 1.5k
Lhbm series load 7.5u
Rload load 0 1m
.ic v(hv)=2000

.control
set num_threads=1
tran 0.01n 100n 0 0.01n uic
meas tran ipeak_a max i(Lhbm)
echo "ipeak_a = $&ipeak_a"
.endc
.end
