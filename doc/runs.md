# Runs of record

The runs below were made on this machine and are named by date and commit. The design review table is in doc/design_review.rst.

## CI time

The budget is 50 minutes for .ci/run on 2 cores and 20 minutes on 8.

| run | machine | time | date | commit |
|---|---|---|---|---|
| .ci/run on a clean clone, HOME pointing at no folder | 8 cores | 34 s | 2026-12-24 | 119574e |
| .ci/run on a clean clone, `taskset -c 0,1` | 2 cores | 43 s | 2026-12-24 | 119574e |
| .ci/run on a clean clone, HOME empty, with the engine and its tables | 8 cores | 62 s | 2026-12-24 | 913eef9 |
| the same under `taskset -c 0,1` | 2 cores | 2 min 3 s | 2026-12-24 | 913eef9 |
| .ci/run on a clean clone, HOME empty, all benches of clamp_1v2 and six faults | 8 cores | 4 min 8 s | 2026-12-24 | 4b2add4 |
| the same under `taskset -c 0,1` | 2 cores | 9 min 48 s | 2026-12-24 | 4b2add4 |
| .ci/run on a clean clone, HOME empty, 2 kV and 4 kV rows with both HBM edges, 80 clamp leaves, six faults | 8 cores | 3 min 49 s | 2026-12-24 | f3d30e5 |
| the same under `taskset -c 0,1` | 2 cores | 9 min 7 s | 2026-12-24 | 51053e2 |
| .ci/run on a clean clone, HOME empty, `taskset -c 0,1`, with the Verilog-A view, `make compare-va` and eight faults, while other runs used the other six cores | 2 cores | 21 min 30 s | 2026-12-24 | 1daf640 |
| the same with stack_clamp_3v3 sized, built and signed off on its schematic | 2 cores | 27 min 47 s | 2026-12-24 | fafa541 |
| the same with the stack's width-ratio sweep and its fault | 2 cores | 20 min 11 s | 2026-12-24 | 71b8b98 |
| the same with the tiler split into shared drawing code and one floorplan a block, and the ring check driven by a table a block | 2 cores | 19 min 17 s | 2026-12-24 | df12874 |
| the same with stack_clamp_3v3 laid out and signed off on its extracted layout | 2 cores | 30 min 16 s | 2026-12-24 | 6f023ec |
| the same with the device roles read from the specification, every device table made afresh | 2 cores | 29 min 11 s | 2026-12-24 | 0eab29b |
| the same with `make build` remaking only what each input changed, so that a fault whose patch touches only the layout redraws it without sizing its block again | 2 cores | 26 min 48 s | 2026-12-25 | d92f707 |
| the same with clamp_3v3 sized, laid out and signed off, three blocks | 2 cores | 34 min 44 s | 2026-12-25 | fc9a7f4 |
| .ci/run on a clean clone, HOME pointing at no folder, three blocks | 8 cores | 20 min 15 s | 2026-12-25 | 4c0fe50 |
| the same with the blocks' sign-offs side by side | 8 cores | 17 min 34 s | 2026-12-25 | 6b80824 |
| the same under `taskset -c 0,1` | 2 cores | 30 min 55 s | 2026-12-25 | 6b80824 |
| .ci/run on a clean clone, HOME pointing at no folder, three blocks, sign-offs side by side, after a variable rename in the engine | 8 cores | 15 min 44 s | 2026-12-25 | af8dd76 |
| the same with the stack's datasheet regenerated on the power-up lag | 8 cores | 14 min 25 s | 2026-12-25 | 74c3d0d |
| the same under `taskset -c 0,1` | 2 cores | 29 min 56 s | 2026-12-25 | 74c3d0d |

The first four rows signed the layout off with the standby bench alone. In the 4b2add4 rows, the spec check takes 2 minutes on 8 cores and under 7 minutes on 2, about 90 transients and 35 operating points on the extracted block. In the last two rows the hbm bench runs two edges for 1 us at two levels and the extracted block holds 7,090 wiring resistors, and all benches run on KLU. The sign-off of clamp_1v2 took 100 s of spec check and 70 s of faults on 8 cores, and 323 s and 119 s under `taskset -c 0,1`, within the 15 minutes that the budget gives it on 2 cores. Commit f3d30e5 differs from 51053e2 only in a refactoring of the engine's closing round that changes no sizing and in a test comment. In the 1daf640 run the spec check took 763 s and the eight faults 332 s; each fault's build now also fits the Verilog-A view, about 20 s of Tcl, and two faults run `make compare-va`. No run on 8 cores was made at that commit. In the fafa541 run, the device tables of both blocks, the stack's closing runs and the stack's sign-off on its schematic came in; clamp_1v2's spec check took 566 s and its faults 526 s, and the stack's sign-off 66 s of spec check, against its budget of 10 minutes on 2 cores, with another session's runs on the other cores.

In the d92f707 run the faults of clamp_1v2 took 188 s and those of the stack 73 s, against 495 s and 338 s in the .ci/run at aa7225b that sized the block again in every fault's build; clamp_1v2's spec check took 338 s and the stack's 417 s. In the fc9a7f4 run, with other sign-off and datasheet runs on the other six cores, clamp_1v2's spec check took 380 s and its faults 240 s, the stack's 493 s and 89 s, and clamp_3v3's 161 s and 15 s, within the 12 minutes that the budget gives each block on 2 cores.

The 4c0fe50 run on 8 cores took 15 s more than the budget, because the three sign-offs ran one after the other and each spends minutes in single-threaded DRC, LVS and extraction, so `make signoff` runs them side by side since 6b80824. In the 6b80824 run on 2 cores the three sign-offs shared the two cores: clamp_3v3's ended after 500 s of spec check and 28 s of faults, the stack's after 1011 s and 136 s, and clamp_1v2's after 1030 s and 232 s, so each block's time there is not its own. Alone under `taskset -c 2,3`, clamp_3v3's sign-off took 3 min 9 s (section Layout of clamp_3v3).

The sign-off of stack_clamp_3v3 at ec539fc, with the sweep bench and the fault sweep_max_at_wrong_end, took 157 s under `taskset -c 0,1` (38 s of spec check and 119 s for the fault, whose build sizes the stack again), within the 10 minutes that the budget gives it on 2 cores. The `make build BLOCKS=stack_clamp_3v3` before it took 125 s the same way. .ci/run was not run at that commit.

## Sign-off state

The runs at 4b2add4 signed clamp_1v2 off with the engine sizing for 2 kV alone and the hbm bench at 7.5 uH alone. The stretch row hbm_4kv_peak_vdd was missed at every corner then, worst 9.49 V at ff_cold, and the fast edge would have missed the binding 2 kV row (DR12 and DR19 of the design review).

`signoff run signoff/clamp_1v2.toml` on 2026-12-24 on the tree of commit 3a2d2ee (the sizing of 80 clamp leaves, 7 stage units and 50 capacitor units), after `make build BLOCKS=clamp_1v2`, ended in SIGNOFF PASS with every binding row met at all seven corners and both HBM edges, and all six faults caught:

| row | worst figure | where | limit |
|---|---|---|---|
| hbm_2kv_peak_vdd | 3.297 V | ss_hot, 1.5 uH | at most 4.0 V |
| hbm_4kv_peak_vdd (stretch) | 3.823 V | ss_hot, 1.5 uH | at most 4.5 V |
| standby_current | 0.513 uA | ff_cold corner at 125 C | at most 5 uA |
| on_time | 1.507 us | ff_cold | at least 1 us |
| on_time_mismatch | 1.874 us | tt, sample 25 of 30 | at least 1 us |
| ramp_clamp_current | 0.0014 mA | ff_hot | at most 1 mA |
| timer_with_leak | 1.190 V | ss_hot | at least 1.1 V |
| area | 12,122 um2 | | at most 30,000 um2 |
| trip_mismatch (stretch) | sigma 0.99 mV | tt, 30 samples | at most 30 mV |

The fast edge sets the peak at every corner. Its peak comes within the first nanosecond, while the supply charges only the block's own capacitance, so it is about 0.6 V above the slow edge's and falls only slowly as the clamp grows. The engine's closing runs on the schematic with its bus model gave 3.426 V and 3.869 V for the same two rows at ss_hot, 0.05 to 0.13 V above the extracted block.

`signoff run signoff/stack_clamp_3v3.toml` in that run ended in SIGNOFF OPEN, as planned until the stack has a layout: nbias_ratio and oxide_stress met on the schematic at the five corners, the three sweep rows open for want of the sweep bench, and the stretch rows met on the schematic (a 2 kV peak of at most 5.35 V at ss_hot, standby of at most 1.6 uA at ff_hot and an on-time of at least 1.43 us at ff_cold, on the flat ngspice R).

## Layout of stack_clamp_3v3

The stack is tiled by layout/floorplan/stack_clamp_3v3.tcl. The two clamp devices lie side by side in their own n-wells, each inside an n+ ring tied to its source, with one p+ ring on VSS around both; the VDD trunk is on the left, the mid bus between the wells and the VSS trunk on the right. The lower predriver and the tie lie above the pair, the upper chain above them in its deep n-well, then the Nbias capacitor, the timer chain with its capacitor and the divider.

The first extracted layout (104 leaves a device) gave 11.4 V on the fast edge of the 2 kV pulse at tt against 5.0 V on the schematic. Runs of the hbm bench at tt and 1.5 uH on the extracted netlist, saving the inner nets, showed the clamp gates riding up with VDD and Nbias rising to 2.9 V. Wider gate and Nbias spines, metal 3 over the last stages' outputs and the rows' rails, and the Nbias capacitor moved next to the upper row brought the same run to 7.2 V (design review DR20).

The port-to-port resistance with both clamp devices shorted (the method of the section above, tests/after/helpers.tcl) was 0.385 ohm at 104 leaves a device and 0.295 ohm at 156, both extracted with `signoff run signoff/stack_clamp_3v3.toml --only lvs,pex` on 2026-12-24 from layouts of commit 216b038's floorplan. A line through them gives 0.1164 ohm of wiring and 13.95 ohm per leaf for each device, the bus entry of spec/stack_clamp_3v3.tcl since then, against block 1's 0.156 ohm that the engine had used. The engine then sized the stack at 109 leaves a device.

`signoff run signoff/stack_clamp_3v3.toml` on 2026-12-24 under `taskset -c 0,1`, on the build of commit f1822eb's tree, ended in SIGNOFF PASS in 13 min 50 s: 3 min 27 s of lef, lvs, drc and pex, 520 s of spec check on an extracted netlist of about 46,000 wiring resistors, and 306 s for the two faults, whose builds size the stack again. That is over the 10 minutes that the budget gives the block on 2 cores. The hbm bench was cut from 1 us to 300 ns and the step bench from 8 us to 5 us before that run; the run before the cuts, at 104 leaves, took 24 min 19 s. Inside the .ci/run of 0eab29b the stack's spec check took 454 s and its pex 95 s. Every binding row was met at the five corners:

| row | worst figure | where | limit |
|---|---|---|---|
| sweep_peak_ratio | 0.50 | every corner | 0.45 to 0.55 |
| sweep_drop_narrow_top | 43.8% | ss_cold | at least 10% |
| sweep_drop_wide_top | 40.6% | ss_cold | at least 10% |
| nbias_ratio | 0.5003 | ss_hot | 0.45 to 0.55 |
| oxide_stress | 1.664 V | ff_hot | at most 1.98 V |
| standby_current (stretch) | 1.60 uA | ff_hot | at most 5 uA |
| hbm_2kv_peak_vdd (stretch) | 6.90 V, missed | ss_hot, 1.5 uH | at most 6.0 V |
| on_time (stretch) | 1.70 us | ff_cold | at least 1 us |

The slow edge stays at or below 5.10 V at every corner. `make cross BLOCK=stack_clamp_3v3` on the extracted netlist of that run passed all 32 figures (doc/cross_stack_clamp_3v3.md).

In the .ci/run of 0eab29b, where the engine first took its device roles from the specification and every device table was made afresh, the counts, netlists and reports of both blocks came out byte-identical to those of the 6f023ec run.

## Layout of clamp_3v3

clamp_3v3 is tiled by layout/floorplan/clamp_3v3.tcl on the floorplan that it shares with block 1 (layout/single.tcl), from its thick-oxide leaves: hv_clamp_finger (two nfet_g5v0d10v5 of 20 um by 0.5 um on a 2.24 um pitch), hv_clamp_tap between blocks of at most 11 fingers for LU.2, hv_ring pieces, hv_inv_unit, hv_restorer and hv_cap_unit (nfet_g5v0d10v5 of 20 um by 10 um). The timer resistor uses block 1's res_segment.

Two findings of the first tilings shaped the leaves:

- The kit's deck found one hvi.2a error (0.7 um spacing of the thick-oxide marker) at the end of the shorter row of a row pair. The marker that Magic grows from a finger's diffusion reaches 0.185 um past the leaf's paint, while the marker property over the gate strap stopped at the paint, so the row's end left a notch 0.415 um tall. The finger's marker property now reaches 0.185 um past its paint on both sides.
- A marker drawn over the whole ring first cleared that error, but it also covered a finger drawn with thin-oxide types, which then came out of the GDS as a thick-oxide device and passed LVS, so the fault thin_oxide_finger was not caught. The marker stays with the leaves.

The grown marker also reached 0.07 um below the block's box and 0.1 um past its right side, so the sign-off's area was 18 um2 above the tiler's. The block's edge margin is 0.4 um, against block 1's 0.3.

The port-to-port resistance with the clamp shorted (the method of the section below) of the tilings of tests/cases/sizing/clamp_3v3_80.tcl and clamp_3v3_130.tcl at commit 63fe5c9's floorplan, extracted by the `signoff` lvs and pex items of a configuration that differs from signoff/clamp_3v3.toml only in its layout and schematic paths, both DRC and LVS clean:

| clamp leaves | block (um) | area (um2) | port to port (ohm) |
|---|---|---|---|
| 80 | 87.90 x 111.40 | 9,792 | 0.1330 |
| 130 | 119.90 x 111.40 | 13,357 | 0.1146 |

A line through them gives 0.0851 ohm of wiring and 3.838 ohm per leaf, the bus entry of spec/clamp_3v3.tcl. The engine had sized with block 1's entry until then, which put the 101 leaf block 4.7% under the 0.1224 ohm of its extracted netlist; the engine then sized 102 leaves.

`signoff run signoff/clamp_3v3.toml` on 2026-12-25 under `taskset -c 2,3`, on the build of commit e46a142's tree (102 clamp leaves, 11 timer segments, 12 capacitor units, one stage of 11 inverter units), ended in SIGNOFF PASS in 3 min 9 s: 175 s of spec check on the extracted netlist and 14 s for the fault thin_oxide_finger, caught by lvs, within the 12 minutes that the budget gives the block on 2 cores. Every row was met at the five corners:

| row | worst figure | where | limit |
|---|---|---|---|
| standby_current | 1.04 uA | ff_cold corner at 125 C | at most 5 uA |
| hbm_2kv_peak_vdd | 4.90 V | ss_hot | at most 6.0 V |
| on_time | 1.63 us | ff_cold | at least 1 us |
| on_time_mismatch | 1.90 us | tt, sample 21 of 30 | at least 1 us |
| ramp_clamp_current | 0.0014 mA | ff_hot | at most 1 mA |
| timer_with_leak | 3.280 V | ss_hot | at least 3.2 V |
| area | 11,574 um2 | | at most 30,000 um2 |
| standby_current_typical (stretch) | 0.0034 uA | tt | at most 1 uA |
| hbm_4kv_peak_vdd (stretch) | 6.15 V | ss_hot | at most 7.0 V |

The block is 103.90 um by 111.40 um. `make cross BLOCK=clamp_3v3` on the extracted netlist of that run passed all 38 figures (doc/cross_clamp_3v3.md), and `make mc BLOCK=clamp_3v3 RUNS=30` gave an on-time of 1.974 us with a sigma of 18 ns and a switching threshold of 1.544 V with a sigma of 1.2 mV.

## Bus resistance of the layout

The discharge path matters because 1 ohm in series with the clamp costs about 1.3 V at 2 kV. tests/after/extracted.test measures it on every `make test`: in the extracted netlist of the `signoff` run, every clamp device is replaced by a 1 milliohm resistor, the other devices and the capacitors are left out, and ngspice drives 1 A from the VDD port to the VSS port. Two findings from such runs, made with the same method before the test existed, shaped the layout:

- Magic's sky130A technology charges 185 ohm for each licon cut on n+ diffusion, so each source and drain of the clamp finger has two contact columns. A single extracted row of 50 fingers, labelled at its middle, measured 0.22 ohm with one column and 0.14 ohm with two.
- In the first layout, with the ports labelled on metal 5 over trunks joined by via4 arrays, the extraction put 0.65 ohm more in the path than with the same ports on metal 4, so the trunks are metal 3 and metal 4 and the ports are labelled on metal 4.

Most of what remains sits in the contacts of the clamp fingers, so it falls as the clamp grows. The engine therefore models the path as a fixed wiring part plus a part divided by the number of clamp leaves (the bus entry of spec/clamp_1v2.tcl), and puts that resistance in series in its closing runs.

For the clamps of 80 to 130 leaves that 4 kV needs, the tiler keeps every row within 34 fingers, which gives four rows over that range, because each row's stripes carry its current to the trunks lengthwise. The inverter chain stands as a column under the VDD trunk on the left of the guard ring and a column of capacitor units lies under the VSS trunk on the right, so both trunks are 14 to 16 um wide without adding area. The other capacitor units fill rows above. The ports are labelled on metal 4 at the outer edges of the two trunks, level with the middle of the clamp array. The sizings in tests/cases/sizing, tiled at commit 0ca8176, passed DRC and LVS in `signoff run signoff/clamp_1v2.toml --only drc,lvs,pex`, and their `signoff extract` netlists measured as follows with the method above:

| clamp leaves | block (um) | area (um2) | port to port (ohm) |
|---|---|---|---|
| 80 | 66.46 x 205.60 | 13,664 | 0.1277 |
| 100 | 72.46 x 182.40 | 13,217 | 0.1144 |
| 120 | 82.46 x 170.80 | 14,084 | 0.1101 |
| 130 | 86.46 x 170.80 | 14,767 | 0.1075 |

A line of wiring plus a share per leaf through the 80 and 130 leaf points gives 0.0752 ohm and 4.195 ohm per leaf, the bus entry of spec/clamp_1v2.tcl since then. It puts the 100 leaf block 2.4% and the 120 leaf block 0.1% above the measured figures. The capacitor units take more than half of each block, so these blocks of 56 units stay above the architecture's 12,000 um2. The engine's own sizing of 80 leaves and 50 units came to 12,122 um2.
