# How the engine sizes clamp_1v2

The engine takes spec/clamp_1v2.tcl and the device tables in build/tables and works out, in this order, the HBM current, the timer resistor and capacitor, the restorer, the clamp and its driving stage. It then simulates the sized schematic and grows what falls short. Every size is a whole number of leaf cells, so the netlist and the tiled layout hold the same devices. `bin/clampsize spec/clamp_1v2.tcl` writes the result to build/clamp_1v2: sizing.tcl (device sizes), counts.tcl (leaf counts, which the tiler reads), clamp_1v2.spice and report.md, which gives each value with the corner that set it and the predicted figures next to the specification's limits.

## Device tables

`make tables` runs one single-threaded ngspice job per corner and table (sim/tables.mk, sim/table.tcl and the decks in sim/). The corners are tt, ss, ff, sf and fs, each at -40, 27 and 125 C, with res and cap nominal. Every device is swept at its leaf's own finger width, because the kit's model bins change the off current of the clamp by a factor of 20 between 5 um and 7 um fingers.

| table | contents |
|---|---|
| CORNER/KEY.tsv | drain current per um over VGS 0 to 4 V and eight VDS values, for the clamp, inverter and restorer devices at each length |
| CORNER/KEY_summary.tsv | threshold, off current at 1.2 V and gate capacitance per um |
| CORNER/inverter.tsv | switching threshold of the inverter leaf for each pfet length |
| CORNER/capacitor.tsv | small-signal C of one capacitor unit from 0 to 1.2 V |
| rescap/resistor.tsv | R of one resistor segment at res low, nom and high, at -40, 27 and 125 C |
| CORNER/stack_clamp.tsv, stack_nfet.tsv | drain current per um of the stack's clamp pfet at each length and of its chain nfet, over VGS and VDS 0 to 6 V (sim/stack_device.spice) |
| CORNER/KEY_summary.tsv of stack_clamp, stack_nfet, stack_pfet, weak_nfet, weak_pfet | as above, with the off current at 1.65 V and the gate capacitance at 1.65 V, half the 3.3 V rail (sim/stack_summary.spice) |
| CORNER/pcap.tsv | small-signal C of the stack's pfet timer capacitor unit over the well-to-gate voltage from 0 to 3.3 V |
| CORNER/stack_inverter.tsv | switching threshold of the stack's two first stages on 1.65 and 3.3 V |

The tables run with gmin at 1e-15 so that cold off currents of a few fA per um are not swamped. The sign-off benches keep ngspice's default.

## Timer

The restorer only latches once the timer node passes the first stage's switching threshold, so the leak across the capacitor must not hold the unrestored node below it. The engine takes the highest threshold of all fifteen corners and R at res high and -40 C, and allows as many 6.5 um segments as keep the leak times R that far below VDD, less a margin. It sizes for twice the specified leak (the leak margin of the specification file), because a block that latched with 1 uA at fs, -40 C and res high stayed on with 2 uA and drew 184 mA (DR13 of the design review). With 2 uA and the tables built on 2026-12-24, the highest threshold is 0.646 V at fs and 125 C, and three segments (19.5 um, 194 kOhm at res high and -40 C) fit where four would not.

ngspice leaves the resistor's temperature coefficient out, so the tables are flat over temperature. The engine applies the model card's tc1 and tc2 itself, which makes R about 1.17 times the table value at -40 C and 0.78 times at 125 C. The simulated figures of the sign-off still leave it out, so its on-times read up to a fifth long at 125 C.

The capacitor is then sized for the on-time at ff, res low and 125 C, where R and the switching threshold are lowest. The charge time is R times the integral of C(v) / (VDD - v) from 0 to the threshold, using the tabulated C(v) of the MOS capacitor, which is much smaller below its threshold than in inversion. Halving R for the doubled leak roughly doubles the capacitor, which is now the largest part of the block.

## Restorer, clamp and stage

The restorer must supply the leak times a margin with the timer node at the specification's lowest level, at the corner where it is weakest.

The specification lists its HBM rows, each a level with its peak limit (4.0 V at 2 kV, the binding row, and 4.5 V at 4 kV, a stretch row), and the inductances of the HBM network. The test standard allows a rise of 2 to 10 ns into a short, so the network runs with 7.5 uH (8.6 ns) and 1.5 uH (2.0 ns). The first clamp width is the widest of all rows and edges: each peak current, worked out in closed form from the 100 pF, 1.5 kOhm and series inductance, at the clamp's drive at ss and 125 C with the row's limit less the drop on the bus. The last stage starts from charging the clamp gate to 2 V in 2 ns at the same corner.

## Closing runs

The peak VDD of an HBM pulse comes early, while the stage is still pulling the clamp gate up, so the drive tables alone do not predict it. With the fast edge it comes within the first nanosecond, when the supply has charged only the block's own capacitance and the clamp gate has been lifted by little more than the clamp's gate-drain coupling. The engine therefore runs the hbm bench of benches/clamp_1v2, which prints each edge's peak, for every HBM row, and the step bench, on the sized schematic at ss_hot, ff_hot and ff_cold. Its model of the discharge path sits in series (a wiring part plus a part shared by the clamp leaves, the bus entry of the specification file), and it scales the simulated on-times by the model card's temperature factor. The runs of a round go on at once, one single-threaded ngspice each, as many as the cores that `nproc` gives or CLAMPSIZE_JOBS.

Each row must hold its limit times the peak margin (0.9) at every closing corner and edge. The row with the least margin is the one that sets the clamp width, and the report names it with its corner and edge. After a round that misses a peak, the engine grows the clamp by a fifth twice over, once with the last stage as it was and once with the stage grown by a fifth too, and keeps the sizing whose binding row has the lower peak ratio. A larger stage adds drain capacitance to the clamp gate and raised the fast-edge peak on the schematic (at 92 clamp leaves, 3.79 V at 4 kV and ss_hot with 7 stage units against 3.98 V with 14, in runs of the hbm bench on the engine's netlist with its bus model, made on 2026-12-24 outside the make targets), so growing both by rule would cost area and standby current for nothing. While the on-time is short the capacitor grows. At most eight rounds are run.

The standby current is checked last at the worst of the fifteen corners of the tables, which is fs at 125 C, where the off pfet of the stage leaks about three times more than at ff. The leaf area is checked against the area row.

# How the engine sizes stack_clamp_3v3

The stack has two pfet_01v8 clamp devices in series, each in its own well on its source, with mid between them. The RC timer sits in the upper half: res_segment leaves from VDD to timer and a pfet MOS capacitor (pcap_unit) from timer to nbias. Four inverters between VDD and nbias drive the top gate (the first one weak, W 1 and L 1, because its shoot-through goes into nbias), and two between mid and VSS drive the bottom gate from nbias. A divider of two equal res_segment strings holds nbias at half the rail, a tie of the same size keeps mid on nbias against the stack's leakage, and cap_unit leaves from nbias to VSS hold nbias low during an event. spec/stack_clamp_3v3.tcl says `topology stack`, which gives it a key set of its own. The engine writes build/stack_clamp_3v3 as for block 1, without a Verilog-A view, and `make build` stops at the netlist because the stack has no leaves drawn yet. The bus model is block 1's, with its leaf part counted for each of the two devices, until the stack's layout can be measured.

## Clamp

The stack current comes from the tables with both gates on VSS: mid is solved by bisection so that the top device (VGS the drop, VDS the drop less mid) and the bottom one (VGS and VDS both mid) carry the same current. The width of each device is then found as for block 1, at ss and 125 C, for every HBM row and edge at its limit times the peak margin, less the bus drop. The length is the shortest of 0.15, 0.18, 0.25 and 0.5 um whose clamp, sized at that length, leaks within its share of the standby target (clamp_standby) at the worst of the fifteen corners, with half the rail across the top device. The off current per um at ff and 125 C falls from about 90 nA at 0.15 um to under 1 nA at 0.18 um and a few pA at 0.25 um, so with the tables of 2026-12-24 the 0.15 um clamp would leak 272 uA and the 0.18 um one 2.6 uA, against 0.5 uA, and the engine takes 0.25 um.

## Width ratio

For a fixed total width the square law of section II.b of "New Considerations for MOSFET Power Clamps" puts the most current at equal widths: a stack carries (Vgs - Vt)^2 / (2 sum(1/z_i)), and the sum is least when the z_i are equal. With a top share s the sum is 1/s + 1/(1 - s), 4 at equal widths and 6.25 at 0.2 or 0.8, so the current at either end is 0.64 of the peak. Our gates are not at the same level, though: with both on VSS the top device has the whole drop as its VGS and the bottom one only mid. So the engine also finds the optimum on the tables. At each top share from 0.20 to 0.80 in steps of 0.05 it solves mid as above for a total of 1 um, at the five sign-off corners, with VDD at the clamping drop of the widest row and at the rail.

The share at the maximum is a step of the sweep. Steps within 0.1% of the greatest current count as equal, because the tables' interpolation cannot tell them apart, and of those the one nearest equal widths is kept (the lower share where two are equally near). A parabola through the greatest step and its neighbours estimates the peak between steps, and the drops at 0.20 and 0.80 are taken below the greatest step. The clamp takes its widths from the maximum at ss_hot at the clamping drop. The leaf counts have one stack_finger count for both devices, so a maximum that would put different leaf counts on the two devices stops the engine rather than being rounded to equal widths. With the tables built on 2026-12-24 the maximum is at 0.50 at every corner and both supplies, with the parabola's vertex between 0.508 and 0.513, and the ends lie 38% to 45% below it. The report lists every corner, and predicted.tcl gives the currents at the clamping drop for the sweep bench, which repeats the study in ngspice (doc/stack_clamp_3v3.md).

## Stages, timer and bias

Both clamp gates sit in wells on their sources, so a rising rail drags them up, and at the fast edge the 2 kV peak comes before the last stages have pulled them down. Each last stage's nfet is therefore sized to sink the gate's coupling current while the rail climbs to the row's target within L/R of the fastest edge (1 ns), the lower one at half that slew. The stages before them are a taper of 4 smaller. The lower first stage has a pfet twice its nfet, so that nbias may rise further before it switches.

The timer's RC is set by the on-time at ff, res low and 125 C with the model card's R, charging from nbias to the first stage's threshold with nbias risen as far as it may. The split between R and C is the one with the least leaf area, with cap_unit's box standing in for the pcap unit until it is drawn. The divider halves take their share of the standby target (divider_standby) with R at res low and 125 C.

The nbias capacitor must take the top gate's charge, which the last upper stage pushes into nbias while it holds the gate down as VDD rises, and the current that the divider, the tie and the timer feed into nbias over the on-time. It is sized so that nbias rises by at most nbias_rise of the lower first stage's least threshold on the whole rail, using the tabulated C(v) of cap_unit from 0 V, where the MOS capacitor is in depletion. Both the charge and the allowed rise are rough, and the closing runs decide.

## Closing runs

The hbm and step benches of benches/stack_clamp_3v3 run on the sized schematic with the bus model at ss_hot, ff_hot and ff_cold, as for block 1. After a round that misses a peak, one candidate grows the clamp by a fifth, with the nbias capacitor in proportion, and the other grows both last stages by half with the stages before them tapered. On the schematic the stages, a small part of the block, set the fast edge's peak as much as the clamp does. A short on-time grows the timer capacitor. The step bench also prints bottom_on_us, the time the bottom gate stays below half of mid. The stack conducts only while both devices are on, so a round is met only where the bottom device stays on for the on-time's target too, unless it ends within 1% of the top device, whose turn-off ends it; otherwise the nbias capacitor grows.

An earlier rule held the bottom device to the top one's on-time at every closing corner. Because the bottom gate's measure ends a few ns either side of the top one's, that rule grew the nbias capacitor in three rounds from 129 to 224 units, with no gain in conduction time, and was replaced by the one above.

`make build BLOCKS=stack_clamp_3v3` at commit 253120b (2026-12-24) gave 104 leaves a device (4,160 um at 0.25 um), upper stages of 3, 9 and 35 units, a lower last stage of 27 units, 51 timer segments with 7 pcap units and 129 nbias capacitor units, after three rounds. Its worst 2 kV peak was 5.377 V at ss_hot with the fast edge, against the engine's target of 5.4 V, and its shortest on-time 1.479 us at ff_hot with the model card's R.

The on-time that the engine predicts at tt for comparison with the step bench takes nbias lifted by the top gate's charge alone, rather than by the whole allowed rise that the sizing assumes. For that build the lift was 0.59 V and the prediction 1.90 us, against 1.85 us from the step bench on the schematic at tt (tests/after/stack.test, run on 2026-12-24 at 253120b). In an earlier build, taking the whole allowed rise of 0.80 V put the prediction 27% below the bench.

Standby is checked last at the worst of the tables' corners, with the divider at res low and the model card's R, and so are Nbias and the oxide voltage: the divider's ratio, and the ratio at every corner with the upper chain's off current lifting nbias, must lie within the specification's window, and with mid tied to nbias every gate-source and gate-drain voltage is nbias or VDD less nbias.
