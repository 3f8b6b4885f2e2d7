Drain current of one device over VGS and VDS

.include setup.spice

* Source and body sit on the rail. Gate and drain are driven from it with
* the device's polarity, so both sweeps run over magnitudes.
Vrail rail 0 {rail}
Vgs gate_drive 0 dc 0
Vds drain_drive 0 dc 0
Egate gate rail gate_drive 0 {polarity}
Edrain drain_source rail drain_drive 0 {polarity}
Vdrain drain_source drain 0
Xdut drain gate rail rail dut

.control
set wr_singlescale
set appendwrite
foreach vds 0.05 0.1 0.3 0.6 1.2 2.0 3.0 4.0
  alter vds dc = $vds
  dc vgs 0 4.0 0.1
  let vds_applied = v(drain_drive)
  let drain_current = i(vdrain)
  wrdata current.data vds_applied drain_current
end
.endc

.end
