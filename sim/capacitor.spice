Small-signal gate capacitance of the timer capacitor unit over gate bias

.include setup.spice

Vgate gate_source 0 dc 0 ac 1
Vsense gate_source gate 0
Xcapacitor 0 gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10

.control
set wr_singlescale
set appendwrite
foreach vg 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2
  alter vgate dc = $vg
  ac lin 1 1meg 1meg
  let gate_bias = $vg + 0*real(frequency)
  let capacitance = imag(i(vsense)/v(gate))/(2*pi*real(frequency))
  wrdata capacitance.data gate_bias capacitance
end
.endc

.end
