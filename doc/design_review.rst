Design review table
===================

The design review of the plan raised nineteen findings, DR1 to DR11 in its first round and DR12 to DR19 in its second, in the design review of the architecture. DR20 and DR21 come from the stack's layout work, DR28 and DR29 from clamp_3v3's, and DR30 from runs that read the stack's datasheet against a power-up. This table gives each one with its failing case, how bad it would be, the fix or the reason there is none, and the test or run in this repository that covers it. Where a row names a ``signoff`` run, it means ``signoff run signoff/clamp_1v2.toml``, which ``make test`` runs. Tests are named as file, then case. Severity is high where the finding lets a block pass sign-off that would fail on silicon or on a test floor, medium where it costs a sign-off, a fault or CI time, and low where it only misreads a figure.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - ``signoff`` extracts capacitance only by default, so a 1 ohm bus that costs 1.3 V at 2 kV would leave the peak row passing
     - high
     - signoff/clamp_1v2.toml sets ``parasitics = "rc"``; the engine puts its bus model in series in its closing runs
     - the ``signoff`` run's pex item reports the wiring resistors (7,090 at 80 clamp leaves); tests/after/extracted.test, bus-resistance (the model against the port-to-port resistance of the extracted netlist) and peak-from-bus (the slow-edge peak against the clamp's drop plus current times that resistance)
   * - DR2
     - with one inverter, stage1 and gate are one net, so a bench probing stage1 voids its run
     - medium
     - benches probe only timer and gate; the netlist writer names the last stage's output gate
     - tests/netlist.test, three-stage-nets; tests/benches.test, one-stage-step, one-stage-trip, three-stage-step and three-stage-trip
   * - DR3
     - with the timer resistor shorted the gate never rises, a falling-crossing measure fails and the run is void, which is no catch
     - medium
     - on_time_us is the time the gate spends above VDD/2, 0 when it never rises
     - the fault timer_resistor_shorted_on_time, caught by spec:on_time with 0 us at every corner in the ``signoff`` run
   * - DR4
     - a cold standby current of a few pA looks like a figure missing its unit prefix
     - low
     - the standby bench lists idd_ua in ``as_printed``
     - the standby_current row passes at -40 C in the ``signoff`` run; tests/tables.test, tables-cold-standby
   * - DR5
     - block 2's rows and its sweep fault cannot be shown without its layout and a bias bench
     - medium
     - the engine sizes stack_clamp_3v3 and writes its schematic; signoff/stack_clamp_3v3.toml runs the bias bench on it, and the width-ratio sweep in command form on the kit's models, so nbias_ratio, oxide_stress and the three sweep rows are held on the schematic (ROW/schematic) and stay on signoff/pending until the layout; the fault sweep_max_at_wrong_end is planted and caught
     - the ``signoff run signoff/stack_clamp_3v3.toml``, the five /schematic items at the five corners and the fault; ``make cross BLOCK=stack_clamp_3v3``, in doc/cross_stack_clamp_3v3.md; tests/stack_bias.test and tests/widths.test
   * - DR6
     - about 90 transients on an extracted clamp at one to two core-minutes each would not fit CI on 2 cores
     - medium
     - every bench has a stop time, a maximum step and saved nets only, and runs on ngspice's KLU solver, which ran an extracted hbm deck about seven times faster (228 s against 34 s on 2026-12-24); the hbm bench stops once VDD passes 6 V
     - .ci/run timed on 8 cores and under ``taskset`` on 2 cores, in doc/runs.md
   * - DR7
     - a fault built through ``make`` would nest a whole sign-off, which fails by design
     - medium
     - ``make build`` builds without signing off
     - the faults item of the ``signoff`` run, 6 of 6 caught with ``make build BLOCKS=clamp_1v2``
   * - DR8
     - the clamp leaks 205 pA/um with 5 um fingers and 10 pA/um with 7 um fingers at ff and 125 C, so tables swept at another width mispredict standby
     - medium
     - the tables sweep every device at its leaf's finger width and the engine counts the clamp in its standby
     - tests/tables.test, tables-leaf-width; tests/engine.test, standby-sum and standby-three-stages; tests/after/extracted.test, standby-hot
   * - DR9
     - the restorer may not latch at fs and -40 C, a corner the sign-off never runs
     - high
     - the tables cover tt, ss, ff, sf and fs at -40, 27 and 125 C, and the engine sizes R against the highest threshold of all fifteen with R at res high
     - tests/tables.test, tables-corners; tests/engine.test, timer-segments, timer-one-segment and timer-no-segment; ``make cross``, in doc/cross_clamp_1v2.md
   * - DR10
     - ngspice leaves out the resistor's tc1, so on-times at 125 C read up to a fifth long
     - medium
     - the engine applies the model card's tc1 and tc2 to its ngspice R when it sizes, and to the on-times of its closing runs
     - tests/tables.test, tables-resistor-temperature; tests/engine.test, resistor-hot and resistor-cold
   * - DR11
     - the 2 kV peak comes before the chain has pulled the gate up, so the clamp's I-V alone underestimates it
     - medium
     - the engine closes its sizing with the hbm and step benches on the schematic
     - tests/engine.test, the closing cases; tests/after/extracted.test, peak-ss-hot-2kv
   * - DR12
     - a clamp sized for 2 kV alone reached 9.49 V at 4 kV and ff_cold, switching off in the middle of the pulse
     - high
     - the engine sizes for every HBM row of the specification and closes at ss_hot, ff_hot and ff_cold; the hbm bench prints timer_peak_v and runs for 1 us
     - tests/engine.test, clamp-rows-4kv, clamp-rows-2kv (each in both orders), closing-4kv-grows and closing-2kv-grows; hbm_4kv_peak_vdd met at all seven corners with both edges in the ``signoff`` run; tests/after/extracted.test, peak-ss-hot-4kv
   * - DR13
     - twice the assumed leak left the timer at 0.54 V and the clamp on at fs, -40 C and res high
     - high
     - the engine sizes R for twice the specified leak (the leak margin of spec/clamp_1v2.tcl)
     - tests/engine.test, timer-twice-leak and timer-no-segment; ``make cross`` runs the leak bench at 2 uA at sf and fs, res high, -40 C, in doc/cross_clamp_1v2.md
   * - DR14
     - each fault build reran every block's closing runs, and three blocks would not fit CI on 2 cores
     - medium
     - ``make build BLOCKS=NAME`` builds one block and every fault uses it; the engine's closing runs go on at once on the cores there are
     - the faults item of the ``signoff`` run; .ci/run timed in doc/runs.md
   * - DR15
     - a Verilog-A clamp without a gate node misses the 2 kV peak by 0.68 V
     - medium
     - models/rc_clamp.va has a gate node charged by the last stage's drive from the tables and loaded by the gate's capacitance to VSS as a C(v) fit and its coupling to VDD, both from AC runs of the schematic with the gate held from 0 to 2 V. A single capacitance taken at one gate bias put the 2 kV fast-edge peak anywhere from 2.6 to 4.0 V against the schematic's 3.07 V, depending on the bias, so the gate's C(v) is fitted over its swing
     - ``make compare-va``, the four hbm rows (2 and 4 kV, both edges, within 0.15 V), run in ``make test``; the fault va_inverter_sense_swapped
   * - DR16
     - a switch at a fixed threshold in the model false-triggers on the power-up ramp
     - medium
     - the model's first stage switches at a threshold that is a line over VDD, fitted by the engine through the trip bench on the schematic at 0.6, 0.8 and 1.0 of the specification's VDD
     - ``make compare-va``, the ramp row (both views under the ramp row's 1 mA); the fit's residual in the engine's report
   * - DR17
     - the model's temperature term goes unchecked at 27 C, and the typical model's on-time is too long to plan with
     - medium
     - the model's timer R is the ngspice R times 1 + tc1 dT + tc2 dT^2 of the kit's resbody card (tnom 25 C); the datasheet names the engine's ff_hot on-time with the model card's R as the one to plan with, not the typical model's
     - tests/model.test, model-timer-temperature (the compiled model's R at -40, 27 and 125 C against the card within 2%; a sign error in tc1 or in dT misses by 27% at -40 C and 63% at 125 C)
   * - DR18
     - the installed OpenVAF takes neither tables nor array parameters
     - low
     - every fitted quantity of models/rc_clamp.va is a closed form with scalar parameters: one form of ID for the four devices, a floor plus a tanh step for each C(v), and a line for the threshold. The engine fits them with Nelder-Mead and refuses the view when a residual is past its bound
     - the engine's report, section Verilog-A view, gives each fit's residual and bound; tests/model.test holds the fits and their bounds
   * - DR19
     - with the 1.5 uH edge (2.0 ns) the block signed off on the 7.5 uH edge reached 4.13 V at 2 kV and ss_hot
     - high
     - the hbm bench runs both edges and prints every figure for each, the row holds both, and the engine closes with both
     - tests/hbm_window.test, each edge's short-circuit rise, decay and peak against the standard's window; hbm_2kv_peak_vdd met at all seven corners with both edges in the ``signoff`` run
   * - DR20
     - on the first extracted stack the 2 kV fast-edge peak was 11.4 V at tt against 5.0 V on the schematic; the clamp gates rode up with VDD through the clamp's gate-source capacitance, and the charge that the upper chain pulled out of the top gate went into Nbias through 50 ohm of narrow spine, so Nbias rose to 2.9 V and turned the lower predriver the wrong way
     - high
     - the gate spines are 3 um of metal 2, the last stages' outputs and the upper row's Nbias rail carry metal 3 along the rows, the Nbias spine is 3 um wide, and the Nbias capacitor sits right above the upper row. The same run at tt then gave 7.2 V; the rest comes from the gate pull-down through the extracted wiring and the clamp fingers' poly, which the engine's closing runs on the schematic leave out
     - tests/after/stack.test, peak-fast-edge (the engine's predicted worst 2 kV peak against the extracted block at the same corner and edge), listed as a miss in signoff/pending; hbm_2kv_peak_vdd is a stretch row of the stack's limits
   * - DR21
     - the stack's discharge path runs through two devices in series, each of whose fingers adds its contacts, so block 1's bus model put the bus at 0.156 ohm where the extracted stack had 0.385 ohm
     - medium
     - the stack's bus model is fitted to its own extracted layouts, 0.1164 ohm of wiring plus 13.95 ohm per leaf for each device, through 0.385 ohm at 104 leaves and 0.295 ohm at 156; the engine then sized the stack at 109 leaves a device
     - tests/after/stack.test, bus-resistance (the model against the extracted port-to-port resistance) and peak-from-bus (the slow-edge peak against the stack's drop plus peak current through the extracted bus)
   * - DR28
     - on the first tiling of clamp_3v3 the kit's deck found the thick-oxide marker 0.7 um spacing broken (hvi.2a) at the end of the shorter row of a row pair, where the marker grown from a finger's diffusion reached 0.185 um past the marker drawn over its gate strap and left a notch 0.415 um tall
     - medium
     - hv_clamp_finger's marker property reaches 0.185 um past its paint on both sides, so a row that ends short of its neighbour leaves a straight edge; the block's edge margin is 0.4 um, so that the grown marker stays inside the block's box
     - the drc item of ``signoff run signoff/clamp_3v3.toml`` at 102 leaves (rows of 26, 26, 26 and 24), and the tilings of 80 and 130 leaves in doc/runs.md, DRC clean; tests/after/clamp_3v3.test, clamp_3v3-tiled-area (the tiler's box against the sign-off's area)
   * - DR29
     - a marker drawn over the whole guard ring cleared DR28 but also covered a finger drawn with thin-oxide types, which then came out of the GDS as a thick-oxide device and passed LVS, so the fault meant to catch a thin-oxide finger was missed
     - high
     - the marker stays with the thick-oxide leaves, so a leaf drawn with thin-oxide types and without its marker is a thin device in the GDS
     - the fault thin_oxide_finger of signoff/clamp_3v3.toml, caught by lvs (nfet_01v8 in the layout, nfet_g5v0d10v5 in the schematic)
   * - DR30
     - the stack's datasheet said Nbias follows a power-up, but it lags, so devices between VDD and Nbias exceed 1.98 V until it settles
     - low
     - the datasheet says so; oxide_stress holds in steady state only
     - none; no bench reads it
