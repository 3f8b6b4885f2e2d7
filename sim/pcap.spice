Small-signal capacitance of the pfet timer capacitor unit over well-to-gate bias

.include setup.spice

* Gate on ground; drain, source and well driven together above it, as the
* timer node sits above nbias
Vwell well_source 0 dc 0 ac 1
Vsense well_source well 0
Xcapacitor well 0 well well sky130_fd_pr__pfet_01v8 w=10 l=10

.control
set wr_singlescale
set appendwrite
foreach vw 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0 3.1 3.2 3.3
  alter vwell dc = $vw
  ac lin 1 1meg 1meg
  let well_bias = $vw + 0*real(frequency)
  let capacitance = imag(i(vsense)/v(well))/(2*pi*real(frequency))
  wrdata capacitance.data well_bias capacitance
end
.endc

.end
