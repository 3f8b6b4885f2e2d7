Drain current of one device over VGS and VDS up to the HBM peaks of the 3.3 V blocks

.include setup.spice

* As device.spice, with both sweeps out to 6 V and a point at VDS 0 for
* the stack's mid node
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
foreach vds 0 0.05 0.1 0.3 0.6 1.0 1.65 2.0 2.5 3.0 3.5 4.0 5.0 6.0
  alter vds dc = $vds
  dc vgs 0 6.0 0.1
  let vds_applied = v(drain_drive)
  let drain_current = i(vdrain)
  wrdata current.data vds_applied drain_current
end
.endc

.end
