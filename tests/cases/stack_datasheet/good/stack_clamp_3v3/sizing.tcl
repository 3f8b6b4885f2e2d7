# Sizing of stack_clamp_3v3, written by bin/clampsize from spec/stack_clamp_3v3.tcl
# Copied into tests/cases/stack_datasheet from a make build BLOCKS=stack_clamp_3v3 of 2026-12-24, for tests/stack_datasheet.test
cell stack_clamp_3v3
topology stack
clamp {w 4160.0 l 0.25}
resistor {w 0.35 l 331.5}
capacitor {area 700.0}
upper {{pfet {w 1.0 l 1.0} nfet {w 1.0 l 1.0}} {pfet {w 15.0 l 0.25} nfet {w 15.0 l 0.25}} {pfet {w 45.0 l 0.25} nfet {w 45.0 l 0.25}} {pfet {w 175.0 l 0.25} nfet {w 175.0 l 0.25}}}
lower {{pfet {w 70.0 l 0.25} nfet {w 35.0 l 0.25}} {pfet {w 135.0 l 0.25} nfet {w 270.0 l 0.25}}}
divider {upper {w 0.35 l 169.0} lower {w 0.35 l 169.0}}
tie {w 0.35 l 169.0}
nbias_capacitor {area 12900.0}
