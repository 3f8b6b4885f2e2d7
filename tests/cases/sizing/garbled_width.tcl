# Clamp width that is not a number
cell clamp_1v2
clamp {w 2k0 l 0.15}
resistor {w 0.35 l 65.0}
capacitor {area 1000.0}
chain {
    {pfet {w 20.0 l 1.0} nfet {w 10.0 l 0.35}}
}
restorer {w 1.0 l 0.35}
