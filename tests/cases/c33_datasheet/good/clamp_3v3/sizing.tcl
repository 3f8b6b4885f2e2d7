# Sizing of clamp_3v3, written by bin/clampsize from spec/clamp_3v3.tcl
cell clamp_3v3
clamp {w 4080.0 l 0.5}
resistor {w 0.35 l 71.5}
capacitor {area 2400.0}
chain {{pfet {w 110.0 l 0.5} nfet {w 55.0 l 0.5}}}
restorer {w 1.0 l 1.0}
