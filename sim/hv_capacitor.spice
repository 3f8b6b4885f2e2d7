Small-signal gate capacitance of the thick-oxide timer capacitor unit over gate bias

.include setup.spice

Vgate gate_source 0 dc 0 ac 1
Vsense gate_source gate 0
Xcapacitor 0 gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10

.control
set wr_singlescale
set appendwrite
foreach vg 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3
  alter vgate dc = $vg
  ac lin 1 1meg 1meg
  let gate_bias = $vg + 0*real(frequency)
  let capacitance = imag(i(vsense)/v(gate))/(2*pi*real(frequency))
  wrdata capacitance.data gate_bias capacitance
end
.endc

.end
