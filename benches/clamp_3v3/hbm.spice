clamp_3v3 HBM discharge into VDD, chip unpowered

* 100 pF charged to {hbm_kv} kV, through 1.5 kOhm and a series inductance
* into VDD. The test standard allows a rise of 2 to 10 ns into a short, so
* the pulse runs twice: 7.5 uH gives the slow end (8.6 ns) and 1.5 uH the
* fast end (2.0 ns). Every figure is printed once for each edge, after the
* edge's inductance, so the row holds both.
* Each run follows the pulse for 300 ns, twice the source's 150 ns time
* constant, by which its current has fallen below a seventh of its peak and
* VDD far below its own; the on-time row keeps the clamp on for longer.
* uic starts every node of the block at 0 V, as in an unpowered chip. The
* run stops once VDD passes 10 V, well past every row's limit and near the
* drain rating of the thick-oxide devices, so that a clamp that fails to
* hold prints a peak of at least 10 V instead of grinding on.
* KLU solves the extracted block, with its ten thousand or so wiring
* resistors, about seven times faster than ngspice's default solver.
.options klu
Xdut vdd 0 clamp_3v3
Chbm hv 0 100p
Rhbm hv series 1.5k
Lhbm series vdd 7.5u
.ic v(hv)={hbm_kv * 1000}

.control
set num_threads=1
save v(vdd) v(xdut.timer) i(Lhbm)
stop when v(vdd) > 10
foreach henry 7.5u 1.5u
  alter Lhbm $henry
  tran 0.1n 300n 0 1n uic
  let edge_uh = @Lhbm[inductance] * 1e6
  let vdd_peak_v = vecmax(v(vdd))
  let ipeak_a = vecmax(i(Lhbm))
  let timer_peak_v = vecmax(v(xdut.timer))
  echo "edge_uh = $&edge_uh"
  echo "vdd_peak_v = $&vdd_peak_v"
  echo "ipeak_a = $&ipeak_a"
  echo "timer_peak_v = $&timer_peak_v"
end
.endc
.end
