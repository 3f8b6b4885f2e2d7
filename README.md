# ankle-clamp

ankle-clamp builds RC-triggered ESD supply clamps on SKY130. A Tcl sizing engine reads a block's specification, measures the kit's devices in ngspice tables over fifteen corners, sizes the timer, inverter, restorer and clamp for every HBM row of the specification, closes the sizing with its own HBM runs at both ends of the standard's rise times and its step runs, and writes the schematic netlist in whole leaf cells. A Magic tiler then arrays our own drawn leaf cells into the layout. The project's sign-off command, `signoff`, runs DRC, LVS, resistance and capacitance extraction and our testbenches over corners and mismatch.

| block | what it is | state |
|---|---|---|
| clamp_1v2 | 1.2 V clamp: nfet_01v8 clamp, res_xhigh_po and MOS-capacitor timer, lvt inverter and level restorer | sized by the engine from spec/clamp_1v2.tcl for 2 kV and 4 kV with both HBM edges, laid out and signed off by `make test`, with its LEF abstract in views/clamp_1v2.lef, its Verilog-A view of the typical corner (models/rc_clamp.va with the parameters that `make build` fits, held to the schematic by `make compare-va`) and its datasheet in doc/clamp_1v2.md (`make datasheet`) |
| stack_clamp_3v3 | two-stack single-RC clamp of 1.8 V devices on a 3.3 V rail: two pfet_01v8 clamp devices in their own wells, one RC timer in the upper half, an nbias divider at half the rail | sized by the engine from spec/stack_clamp_3v3.tcl, closed with its hbm and step benches on the schematic, laid out by layout/floorplan/stack_clamp_3v3.tcl and signed off on its extracted layout by `make test`, with its LEF abstract in views/stack_clamp_3v3.lef; `make cross BLOCK=stack_clamp_3v3` runs its bias bench beyond the sign-off corners; its datasheet, with the equal-width result of its clamp devices from the engine's tables and the sign-off's width-ratio sweep and the steady-state bias of every device, is in doc/stack_clamp_3v3.md (`make datasheet BLOCK=stack_clamp_3v3`); no Verilog-A view |
| clamp_3v3 | block 1's topology on the kit's thick-oxide devices (nfet_g5v0d10v5 and pfet_g5v0d10v5, res_xhigh_po timer) on a 3.3 V rail | sized by the engine from spec/clamp_3v3.tcl, laid out by layout/floorplan/clamp_3v3.tcl on layout/single.tcl and signed off on its extracted layout by `signoff run signoff/clamp_3v3.toml`, with its LEF abstract in views/clamp_3v3.lef; `make cross BLOCK=clamp_3v3` and `make mc BLOCK=clamp_3v3` run it beyond the sign-off; its datasheet, which compares it with stack_clamp_3v3 and the kit's sky130_fd_io__top_hvclamp, is in doc/clamp_3v3.md (`make datasheet BLOCK=clamp_3v3`); no Verilog-A view yet |

What is not met or not built yet is listed in signoff/pending, one row each.

## Commands

| command | what it does |
|---|---|
| `make` | builds the netlists and layouts, then signs every block off, the blocks side by side with the output of each kept together |
| `make test` | runs the unit tests, builds, runs the guard ring check on the built layout, signs every block off, holds the engine's predictions against the benches on the extracted block (`make compare`), holds the Verilog-A view against the schematic (`make compare-va`), and prints signoff/pending |
| `make build` | device tables, sizing, netlists, Verilog-A views, layouts and LEF abstracts of every block, into build/, without signing off. Each is a file target that is remade only when one of its inputs is newer: the sizing (build/NAME/counts.tcl and the files written with it) depends on the specification, the engine, the block's benches, the device tables, the leaf cells and models/rc_clamp.va; the layout on the counts, the floorplan, the drawing code and the leaf cells; the LEF on the layout. A fault whose patch touches only the layout therefore redraws it without sizing the block again. Every block in LAYOUT_BLOCKS in the Makefile (all three) is laid out; a block outside it would stop at the netlist. OpenVAF compiles models/rc_clamp.va into build/osdi/rc_clamp.osdi when the model is newer than it. The abstract (build/views/NAME.lef, Magic's `lef write -pinonly`) has VDD and VSS as power and ground pins on metal 4 at the trunk edges; the sign-off's rebuilt check holds views/NAME.lef equal to it, so copy it there after any change that moves the layout |
| `make build BLOCKS=NAME` | the same for one block, leaving the others as they are; every fault of the sign-off builds this way |
| `make tables` | the device tables from scratch, into build/tables (parallel under `make -j`) |
| `make mc RUNS=N` | Monte Carlo of on-time and switching threshold on the extracted block, N fixed-seed samples at tt, with histograms in build/mc (outside CI). `BLOCK=clamp_3v3` does the same for the variant in build/mc_clamp_3v3, where no row of the specification holds the threshold, so it is summarised without a verdict |
| `make cross` | leak, standby and step on the extracted block at sf and fs with res high and low, and leak at twice the specification's leak at sf and fs with res high at -40 C, judged against the specification and written to doc/cross_clamp_1v2.md (outside CI). `BLOCK=clamp_3v3` runs the same on the variant into doc/cross_clamp_3v3.md |
| `make cross BLOCK=stack_clamp_3v3` | the bias bench of the stack on build/stack_clamp_3v3/stack_clamp_3v3.spice, or on the netlist that `CROSS_NETLIST=PATH` names, at sf and fs with res high and low, -40 and 125 C, and 3.0 and 3.6 V. It is judged against the nbias_ratio and oxide_stress rows and written to doc/cross_stack_clamp_3v3.md, whose first line names the netlist with its sha1 (outside CI) |
| `make compare-va` | runs the step, ramp and leak benches and the hbm bench at 2 and 4 kV on the schematic and on the Verilog-A view of clamp_1v2, at tt with the specification's VDD, CLAMPSIZE_JOBS runs at a time. The view must give the schematic's on-time within 10%, its peak VDD within 0.15 V at each level and edge and its timer node under leak within 20 mV, and the ramp current of both views must stay under the ramp row of the limits. Prints the table and writes build/compare_va/compare.md; refuses to run when either netlist or models/rc_clamp.va is missing, or the .osdi that the view loads is missing or older than models/rc_clamp.va |
| `make datasheet` | for clamp_1v2, the default BLOCK: writes doc/clamp_1v2.md and its plots in doc/clamp_1v2/ from the sign-off run that `make test` left, the engine's sizing and Verilog-A view, `make compare-va`, `make cross` and `make mc`, after runs of its own in build/datasheet: waveform runs on the extracted block, then one timed hbm run at 4 kV and tt on each of the Verilog-A view, the schematic and the extracted block, one at a time. Fails naming any input that is missing, garbled, or older than the layout or schematic it was made from (outside CI) |
| `make datasheet BLOCK=stack_clamp_3v3` | writes doc/stack_clamp_3v3.md and its plot doc/stack_clamp_3v3/sweep.png from the engine's build of the stack, its last `signoff run` and `make cross BLOCK=stack_clamp_3v3`, after an op of the bias bench of its own at each sign-off corner on the sign-off's netlist (the extracted one once signoff/stack_clamp_3v3.toml names a layout), in build/datasheet_stack_clamp_3v3, one single-threaded ngspice each with the kit's ngspice initialization, as the sign-off runs it. It gives the devices and sizes, the nets, the rows with the netlist of each figure, Nbias and mid, the gate oxide and drain-source voltage of every MOS device at each corner, the width study against the sweep bench, the runs of `make cross` and the area once there is a layout. Fails naming any input that is missing or garbled, a file changed since the sign-off run read it, a sweep whose printed figures its own sweep file does not give, a `make cross` on another netlist, a bias run whose largest device voltage is not the bench's own or whose Nbias ratio and oxide voltage are not the sign-off's, and, once the configuration names a layout, a missing layout or extraction (outside CI) |
| `make datasheet BLOCK=clamp_3v3` | writes doc/clamp_3v3.md and its plots in doc/clamp_3v3/ from its `signoff run`, the engine's build, `make cross BLOCK=clamp_3v3`, `make mc BLOCK=clamp_3v3` and the last `signoff run signoff/stack_clamp_3v3.toml`, after runs of its own in build/datasheet_clamp_3v3, one single-threaded ngspice each: block 1's waveform runs on the extracted block, an op of the standby bench at each sign-off corner on the extracted block that reads the labelled nets around every device, and the kit's sky130_fd_io__top_hvclamp on the hbm bench at 2 and 4 kV, the step and leak benches and the same op at each sign-off corner. The kit's subcircuit is included from $PDK_ROOT at run time, in a wrapper that puts its pins on VDD and VSS and joins g_pdpre and g_nclamp to timer and gate. The comparison and the op runs start ngspice with the kit's initialization, as the sign-off does. Fails naming any input that is missing, garbled or older than what it was made from, either sign-off's report when a file it read has changed, a run on another netlist than the one there now, and an op run whose standby current is not the sign-off's (outside CI) |
| `bin/clampsize spec/clamp_1v2.tcl` | sizes the block: build/clamp_1v2/sizing.tcl, counts.tcl, clamp_1v2.spice and report.md; its closing runs use as many cores as `nproc` gives, or CLAMPSIZE_JOBS. For spec/clamp_1v2.tcl it then fits the Verilog-A view's parameters to the tt tables and to trip and AC runs of the schematic and writes build/clamp_1v2/clamp_1v2_va.spice (a subcircuit clamp_1v2 with the same ports and internal node names, so every bench runs on it), the fits' residuals in model_fits.tcl (a fit past its bound is printed and makes `make compare-va` refuse the view, while the build goes on so that a fault's sign-off still runs) and their section of report.md. For spec/stack_clamp_3v3.tcl and spec/clamp_3v3.tcl it writes the same files and no Verilog-A view, because the view's fits are of block 1's thin-oxide leaves, and `--sizing` reads block 1's sizing files only |
| `make check-guard-ring` | checks build/layout/NAME.mag of every block in LAYOUT_BLOCKS against layout/rings/NAME.tcl: every cell that a ring of the table surrounds must lie inside a closed ring of its tap layer, at least as wide as drawn and on its net. An entry may list several nets, and then each ring must be on exactly one of them and every net listed must have a ring. For clamp_1v2 that is a p+ ring on VSS, 1 um wide, around every clamp finger. The table of stack_clamp_3v3 asks for a p+ ring on VSS around both clamp devices and n+ rings on VDD and mid, one round each device's fingers, and that of clamp_3v3 a p+ ring on VSS around every hv_clamp_finger. Thick-oxide tap (mvpsubdiff, mvnsubdiff) counts as p+ and n+ |

`make test` is what CI runs through .ci/run.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run signoff/NAME.toml` means a block is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, so the block is not signed off yet. The limits and the first pending list are locked by the specification and copied into signoff/ unchanged.

signoff/stack_clamp_3v3.toml signs the stack off on its extracted layout, with `parasitics = "rc"`, its LEF and the faults bottom_well_on_vdd (lvs) and sweep_max_at_wrong_end. The layout labels VDD, VSS, mid, timer, nbias, gate_top, gate_bottom and the inner stage outputs upper1 to upper3 and lower1, so that the bias bench reads every device's nets on the extracted netlist. Its benches, in benches/stack_clamp_3v3:

| bench | what it prints |
|---|---|
| bias | the op at {vdd}: nbias_ratio and mid_ratio (Nbias and mid over VDD), and oxide_max_v, vds_max_v and body_max_v, the largest gate-source or gate-drain, drain-source and body-to-terminal voltage of any MOS device. These are worked out from the named nets, so the bench lists every device with its nets, and tests/stack_bias.test fails when that list and the netlist's devices differ |
| standby | idd_ua, the supply current of the op at {vdd} |
| hbm | vdd_peak_v, ipeak_a and timer_peak_v at each of the standard's two edges, and mid_peak_v and nbias_peak_v, which no row holds, over the first 300 ns of the pulse |
| step | on_time_us, the time the top clamp gate stays below half the supply after a 10 ns step, and bottom_on_us for the bottom gate, over 5 us |
| sweep | peak_ratio, the top device's share of the total width at the stack current's maximum, and drop_low_pct and drop_high_pct, the drop below it at shares of 0.20 and 0.80. A command, `tclsh sim/sweep.tcl`: one ngspice run of ops of the two clamp pfets alone on the kit's models, at the engine's total width (counts.tcl) and clamping drop (predicted.tcl), gates on VSS, the top share stepped from 0.20 to 0.80 by 0.05. It takes only the clamp devices' model, sizes and nets from the netlist under test and refuses one that differs from the engine's counts, so its figures are the same before and after the layout. It also prints fit_ratio and fit_peak_a, the vertex of a parabola through the greatest step and its neighbours, peak_a and equal_a. `tclsh sim/sweep.tcl read FILE` prints the figures of a sweep file |
| ramp | clamp_peak_ma, the peak supply current of a 100 us power-up. The specification gives it no row, and `signoff` runs no bench that no row uses, so the configuration adds a stretch row of its own with no limit |

signoff/clamp_3v3.toml signs the variant off on its extracted layout, with `parasitics = "rc"`, its LEF and the fault thin_oxide_finger, which draws the clamp finger leaf with thin-oxide types and without its thick-oxide marker and which lvs must refuse. Its benches in benches/clamp_3v3 are block 1's at 3.3 V (standby, hbm, step, ramp, leak and trip), but for the hbm bench, which follows each pulse for 300 ns and stops once VDD passes 10 V, and the step bench, which runs for 5 us. The layout labels VDD, VSS, timer and gate, as block 1's does.

## Requirements

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, benches, faults |
| tclsh 8.6 with tcllib | the sizing engine, its tests and the test runner |
| Magic 8.3 | the leaf cells, the tiler and the guard ring check |
| ngspice | the device tables, the engine's closing runs, `make mc`, `make cross` and the testbenches that `signoff` runs |
| OpenVAF | compiles the Verilog-A model models/rc_clamp.va into build/osdi in `make build`, for ngspice's OSDI |
| Python 3 with matplotlib | the histograms of `make mc` and the plots of `make datasheet` only; these targets install matplotlib into build/venv when it is missing |
| Netgen, KLayout | LVS and DRC inside `signoff` |
| sky130A under `$PDK_ROOT` | models, Magic technology, DRC decks (default /opt/pdk) |

.ci/run installs the Debian packages it finds missing and stops with a message when `signoff`, `openvaf` or the kit is absent.

## Repository

| path | contents |
|---|---|
| bin/clampsize, lib/clampsize/ | the engine: specification checks, table reader, sizing, closing runs, quantisation to leaf cells, netlist writer, report, and the fits of the Verilog-A view |
| models/ | the Verilog-A model of the family, rc_clamp.va |
| spec/ | block specifications (Tcl dicts). A block of the single topology names the kit device and least length of each role (clamp, inverter nfet and pfet, restorer, capacitor, timer) in its devices entry. The engine refuses a device that the kit's model files do not declare and a length under the least one of the kit's Magic device generator. It takes the set of leaves (lib/clampsize/leaves.tcl) whose clamp is the named one, thin for clamp_1v2 and thick for clamp_3v3, and every leaf of that set must draw the named device at no less than that length. The thick set has its own cells (hv_clamp_finger, hv_clamp_tap, hv_inv_unit, hv_restorer, hv_cap_unit and the hv ring pieces) and its own device tables (build/tables/CORNER/hv_*.tsv, swept at 3.3 V), and shares block 1's res_segment and its resistor table |
| sim/ | ngspice control scripts and make rules of the device tables, `make mc`, `make cross`, `make compare-va`, `make datasheet` (sim/datasheet.tcl, the generator of every block's datasheet, with a table of inputs and sections a block); the stack's sweep bench, sim/sweep.tcl |
| layout/leaf/ | leaf cells drawn in Magic |
| layout/leaf_devices.tcl | extracts one leaf cell and prints its devices with their nets, for the leaf tests |
| layout/draw.tcl | the tiler's drawing code that every block shares: boxes, via stacks, trunks, arrays of leaf cells, guard rings and labels |
| layout/floorplan/ | the tiler's floorplan of each block, which reads the block's leaf counts and calls layout/draw.tcl; `make build` runs layout/floorplan/NAME.tcl. clamp_1v2 and clamp_3v3 set their spacings and the cells of their leaves and draw with layout/single.tcl, the floorplan of the single topology |
| layout/rings/ | the rings that each block must have, one table a block: tap layer, net or list of nets, the cells each ring surrounds and its drawn width |
| layout/check_guard_ring.tcl | the guard ring check, which holds a layout to its block's ring table |
| layout/lef.tcl | the LEF writer |
| views/ | committed views: the LEF abstract |
| benches/ | testbenches, one folder a block |
| signoff/ | configurations, the locked limits, the pending list |
| tests/ | tcltest files, tests/after (comparisons with the signed-off block), tests/cases (our inputs), tests/faults (deliberate test bugs that `signoff` plants) |
| plots/ | Python plot scripts |
| doc/ | design notes, the design review table, the results of `make cross` and the generated datasheets |
