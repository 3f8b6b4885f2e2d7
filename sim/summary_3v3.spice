Threshold, off current and gate capacitance of one device of a 3.3 V block at its bias

.include setup.spice
.csparam bias={bias}

* Same drive as device.spice, with an ammeter in the gate for the AC run
Vrail rail 0 {rail}
Vgs gate_drive 0 dc 0 ac 1
Vds drain_drive 0 dc 0
Egate gate_source rail gate_drive 0 {polarity}
Vgate gate_source gate 0
Edrain drain_source rail drain_drive 0 {polarity}
Vdrain drain_source drain 0
Xdut drain gate rail rail dut

.control
set wr_singlescale

* threshold sweep
alter vds dc = 0.05
dc vgs 0 2.0 0.001
let drain_current = i(vdrain)
wrdata threshold.data drain_current

* off current
alter vgs dc = 0
alter vds dc = $&bias
op
let drain_current = i(vdrain)
wrdata off.data drain_current

* gate capacitance
alter vgs dc = $&bias
alter vds dc = 0
ac lin 1 1meg 1meg
let gate_capacitance = imag(i(vgate)/v(gate))/(2*pi*real(frequency))
wrdata gate.data gate_capacitance
.endc

.end
