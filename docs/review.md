# Review findings and where they are covered

The design review of the plan raised eleven findings (DR1 to DR11, in the design review of the architecture). This table names, for each one, the test or run in this repository that covers it, or says plainly that the part it needs is not built yet. A row that points at a `signoff` run means `signoff run signoff/clamp_1v2.toml`, which `make test` runs.

| id | finding | covered by | state |
|---|---|---|---|
| DR1 | sign-off would simulate the clamp without bus resistance | signoff/clamp_1v2.toml sets `parasitics = "rc"`; the pex item of the `signoff` run reports the wiring resistors of build/signoff/clamp_1v2/netlists/clamp_1v2.spice (3,652 of them at commit 119574e) | partly: the resistors are extracted and simulated; the unit test of the bus-resistance hand check and the peak-VDD check against it need the hbm bench and the engine, not built yet |
| DR2 | a one-stage chain leaves a probed net without a name | the netlist writer names stage outputs stage1, stage2 and so on and the last one gate (tests/netlist.test, first-netlist and three-stage-nets); the tiler labels timer and gate, and stage outputs only where they are nets of their own | partly: the step and trip benches that must probe only timer and gate are not written yet |
| DR3 | the shorted-resistor fault gives no on-time figure | the LVS half of the fault is planted (timer_resistor_shorted_lvs) | open: the step bench and the on-time half of the fault are not built yet |
| DR4 | cold standby current looks like a missing unit prefix | the standby bench lists idd_ua in `as_printed` in signoff/clamp_1v2.toml, and the row passes at -40 C in the `signoff` run; tests/tables.test, tables-cold-standby, holds the inverter pfet's off current at ff and -40 C in the tables against a fresh ngspice op | covered |
| DR5 | block 2 rows cannot be shown without a layout | nothing yet | open: stack_clamp_3v3 is not built |
| DR6 | CI may run on 2 cores | timing of `make test` below | recorded below for this state of the project; benches with stop times and saved nets come with the testbenches |
| DR7 | the only build target would run the sign-off | `make build` builds without signing off, and every [[fault]] in signoff/clamp_1v2.toml uses it; the faults check of the `signoff` run | covered for the three faults planted so far |
| DR8 | the clamp's off current depends on its finger width | the clamp finger leaf draws 20 um fingers, in the model bin of 7 um and up; the tables sweep every device at its leaf's finger width (tests/tables.test, tables-leaf-width); the engine counts the clamp in its standby prediction (tests/engine.test, standby-sum and standby-three-stages); standby_current passes at every corner and temperature in the `signoff` run | partly: the engine's standby prediction against the standby bench at ff_hot comes with the testbenches |
| DR9 | the restorer may not latch at fs and -40 C | the tables cover tt, ss, ff, sf and fs at -40, 27 and 125 C (tests/tables.test, tables-corners); the engine sizes R against the highest first-stage threshold of all fifteen, with R at res high and -40 C (tests/engine.test, timer-segments, timer-one-segment and timer-no-segment). In the tables that `make tables` built on 2026-12-24 the highest threshold is fs at 125 C, 0.647 V, not fs at -40 C | partly: `make cross` is not built |
| DR10 | ngspice leaves out the timer resistor's temperature coefficient | tests/tables.test, tables-resistor-temperature, records the flat ngspice R at -40, 27 and 125 C next to the model card's factors of 1.172 and 0.780; the engine applies those factors (tests/engine.test, resistor-hot and resistor-cold) when it sizes R at -40 C and C at 125 C, and to the on-times of its closing runs | covered; the datasheet's note on it comes with the datasheet |
| DR11 | peak current alone does not predict the 2 kV peak | the engine closes its sizing with the hbm and step benches on the schematic at ss_hot and ff_hot, with the bus budget in series, and grows the clamp with its last stage or the capacitor (tests/engine.test, closing-converged, closing-peak, closing-on-time and closing-gives-up); build/clamp_1v2/report.md lists every round | partly: the engine's predicted peak against the hbm bench on the extracted block at ss_hot comes with the testbenches |

## CI time (DR6)

The budget is 50 minutes for .ci/run on 2 cores and 20 minutes on 8.

| run | machine | time | date | commit |
|---|---|---|---|---|
| .ci/run on a clean clone, HOME pointing at no folder | 8 cores | 34 s | 2026-12-24 | 119574e |
| .ci/run on a clean clone, `taskset -c 0,1` | 2 cores | 43 s | 2026-12-24 | 119574e |
| .ci/run on a clean clone, HOME empty, with the engine and its tables | 8 cores | 62 s | 2026-12-24 | 913eef9 |
| the same under `taskset -c 0,1` | 2 cores | 2 min 3 s | 2026-12-24 | 913eef9 |

These runs sign off the layout with the standby bench alone; the other benches of clamp_1v2 do not take part in the sign-off yet, so the times will grow.

## Bus resistance of the layout

The discharge path matters because 1 ohm in series with the clamp costs about 1.3 V at 2 kV. We measured it once with an ngspice run outside the tests: in the extracted netlist of the `signoff` run at commit 119574e, every clamp device was replaced by a 1 milliohm resistor, the other devices and the capacitors were dropped, and ngspice drove 1 A from the VDD port to the VSS port. The ports sat 0.21 ohm apart. Two findings from such runs shaped the layout:

- Magic's sky130A technology charges 185 ohm for each licon cut on n+ diffusion, so each source and drain of the clamp finger has two contact columns. A single extracted row of 50 fingers, labelled at its middle, measured 0.22 ohm with one column and 0.14 ohm with two.
- In the first layout, with the ports labelled on metal 5 over trunks joined by via4 arrays, the extraction put 0.65 ohm more in the path than with the same ports on metal 4, so the trunks are metal 3 and metal 4 and the ports are labelled on metal 4.

The unit test that repeats this measurement comes with the hbm bench.

