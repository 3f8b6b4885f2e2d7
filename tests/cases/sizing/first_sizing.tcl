# First sizing of clamp_1v2, chosen on the schematic before the engine existed;
# kept as a netlist writer and tiler test input.
# Widths and lengths in um; the capacitor as gate area in um2.
cell clamp_1v2
clamp {w 2000.0 l 0.15}
resistor {w 0.35 l 65.0}
capacitor {area 1000.0}
chain {
    {pfet {w 20.0 l 1.0} nfet {w 10.0 l 0.35}}
}
restorer {w 1.0 l 0.35}
