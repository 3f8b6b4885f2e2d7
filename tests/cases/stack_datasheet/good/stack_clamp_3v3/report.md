# stack_clamp_3v3 sizing report

Written by bin/clampsize from spec/stack_clamp_3v3.tcl and the device tables. The engine's closing runs simulate the schematic with 0.156 ohm of bus in series, from the bus model of clamp_1v2 with its leaf part counted for each of the two clamp devices, since the stack has no layout yet; they are not a sign-off.

| value | chosen | set by |
|---|---|---|
| clamp length | 0.25 um | the shortest whose clamp leaks within 0.5 uA at its worst corner, with half the rail across the top device (0.15 um: 272 uA at ff_125; 0.18 um: 2.62 uA at ff_125; 0.25 um: 0.0313 uA at fs_125) |
| clamp, each of the two devices | 4160 um x 0.25 um, 104 stack_finger leaves | first 104 leaves from the stack current at ss_125 with both gates on VSS and mid solved, for hbm_2kv_peak_vdd at 1.5 uH (1.297 A, 5.198 V on the stack), then hbm_2kv_peak_vdd at ss_hot, 1.5 uH, the least margin in closing run 3 |
| timer resistor | 51 res_segment (331.5 um x 0.35 um), 2433 kOhm at res nom in ngspice | the least leaf area of resistor and capacitor for the on-time at ff_125 with res low and the model card's R, cap_unit's box standing in for the pfet unit's |
| timer capacitor | 7 pcap_unit (700 um2), timer to nbias | the on-time from nbias to the first stage's 0.931 V threshold on 2.504 V at ff_125, then the closing runs |
| upper chain, VDD to nbias | 1 upper_first (pfet 1 um x 1.0 um, nfet 1 um x 1.0 um); 3 upper_inv (pfet 15 um x 0.25 um, nfet 15 um x 0.25 um); 9 upper_inv (pfet 45 um x 0.25 um, nfet 45 um x 0.25 um); 35 upper_inv (pfet 175 um x 0.25 um, nfet 175 um x 0.25 um) | last stage first 15 units, sinking the top gate's coupling current at 5.40 V/ns at ss_125, then the closing runs; stages before it a taper of 4 smaller |
| lower predriver, mid to VSS | 7 lower_first (pfet 70 um x 0.25 um, nfet 35 um x 0.25 um); 27 lower_inv (pfet 135 um x 0.25 um, nfet 270 um x 0.25 um) | last stage first 12 units for the bottom gate from mid at half that slew, then the closing runs |
| bias divider | 26 and 26 res_segment, VDD to nbias and nbias to VSS, 1240 kOhm each at res nom | 1.97 uA with R at res low and 125 C, within its 2.00 uA share of the standby target |
| tie, mid to nbias | 26 res_segment | as large as a divider half |
| nbias capacitor | 129 cap_unit (12900 um2) | first 129 units: 29.0 pC of top gate charge and 12.9 pC fed over the on-time, within a rise of 0.796 V (0.6 of the lower first stage's 1.327 V threshold at sf_m40), 0.325 pC a unit at fs_m40; grown with the clamp in the closing runs |

| figure | predicted | limit | where |
|---|---|---|---|
| HBM peak current into a short, closed form | 1.221 A at 17.9 ns | | hbm_2kv_peak_vdd, 2.0 kV, 7.5 uH |
| HBM peak current into a short, closed form | 1.297 A at 5.1 ns | | hbm_2kv_peak_vdd, 2.0 kV, 1.5 uH |
| peak VDD, hbm_2kv_peak_vdd | 5.377 V | at most 6.0 V, the engine's target 5.400 V | ss_hot, 1.5 uH, closing run 3 |
| on-time, model card R over temperature | 1.479 us | at least 1.0 us, the engine's target 1.30 us | ff_hot, closing run 3 |
| bottom device on-time | 1.475 us | at least the on-time's target at each corner where it ends ahead of the top device | ff_hot, closing run 3 |
| standby current, worst of the tables' corners | 2.007 uA | at most 5.0 uA, the engine's target 2.50 uA | fs_125, tables, divider at res low and the model card's R |
| Nbias over VDD, the divider's ratio of segments | 0.5000 (1.650 V) | 0.45 to 0.55 | 26 over 52 segments |
| Nbias over VDD with the upper chain's leak | 0.5000 to 0.5012 | 0.45 to 0.55 | fs_m40 and sf_125, tables, res high |
| largest gate-source or gate-drain voltage in steady state | 1.654 V | at most 1.98 V | nbias or VDD less nbias, mid tied to nbias |

## Width ratio

The square law puts the maximum of a stack of fixed total width at equal widths. A top share of 0.20 or 0.80 gives a sum of 1/z of 6.25 against 4, so 0.64 of the peak current, a drop of 36%.

On the tables the stack current is found at every top share from 0.20 to 0.80 in steps of 0.05 with mid solved, each body on its source and both gates on VSS. The share at the maximum takes steps within 0.1% of the greatest as equal and picks the one nearest equal widths. The peak between steps is the vertex of the parabola through the greatest step and its neighbours, and the drops are below the greatest step.

| corner | VDD | share at the maximum | peak between steps | stack current at the peak | drop at 0.20 | drop at 0.80 |
|---|---|---|---|---|---|---|
| tt (tt_27) | 5.198 V | 0.50 | 0.511 | 179.614 uA/um | 44.7% | 41.5% |
| ss_cold (ss_m40) | 5.198 V | 0.50 | 0.511 | 192.562 uA/um | 44.1% | 40.9% |
| ss_hot (ss_125) | 5.198 V | 0.50 | 0.510 | 157.112 uA/um | 44.4% | 41.6% |
| ff_cold (ff_m40) | 5.198 V | 0.50 | 0.512 | 200.669 uA/um | 45.2% | 41.7% |
| ff_hot (ff_125) | 5.198 V | 0.50 | 0.512 | 167.621 uA/um | 45.4% | 42.3% |
| tt (tt_27) | 3.300 V | 0.50 | 0.509 | 103.687 uA/um | 42.0% | 38.2% |
| ss_cold (ss_m40) | 3.300 V | 0.50 | 0.508 | 105.234 uA/um | 42.1% | 37.7% |
| ss_hot (ss_125) | 3.300 V | 0.50 | 0.508 | 92.641 uA/um | 41.9% | 38.9% |
| ff_cold (ff_m40) | 3.300 V | 0.50 | 0.511 | 115.485 uA/um | 42.6% | 37.9% |
| ff_hot (ff_125) | 3.300 V | 0.50 | 0.511 | 103.845 uA/um | 42.8% | 39.1% |

The clamp takes its widths from the maximum at ss_hot at the clamping drop, a top share of 0.50: 104 and 104 of 208 leaves, equal widths, before the closing runs.

## HBM rows at the closing corners

Peak VDD in V of closing run 3, with the peaks of mid and nbias during the pulse in brackets. The engine's target is the limit times 0.9.

| HBM row | limit | ss_hot, 7.5 uH | ss_hot, 1.5 uH | ff_hot, 7.5 uH | ff_hot, 1.5 uH | ff_cold, 7.5 uH | ff_cold, 1.5 uH |
|---|---|---|---|---|---|---|---|
| hbm_2kv_peak_vdd (2.0 kV) | 6.0 V | 4.941 (3.11, 0.66) | 5.377 (3.34, 0.72) | 4.625 (2.95, 0.62) | 4.982 (3.09, 0.68) | 4.118 (2.79, 0.65) | 4.759 (2.96, 0.69) |
| on-time of the top and bottom devices (us) | | 1.981 and 1.984 | | 1.479 and 1.475 | | 1.672 and 1.676 | |

## Closing runs

Each row's worst peak over the closing corners and edges, and the shortest on-time, of the sizing kept in each round. After a round that misses a peak, the clamp is grown once by itself and the last stages once by themselves, and the sizing with the lower peak ratio of its binding row is kept; the tried column gives both as stack_finger/upper_inv/lower_inv=ratio.

| round | stack_finger | upper_inv | lower_inv | cap_unit | pcap_unit | hbm_2kv_peak_vdd (V) | on-time (us) | tried |
|---|---|---|---|---|---|---|---|---|
| 1 | 104 | 1 4 15 | 12 | 129 | 6 | 6.625 at ss_hot, 1.5 uH, over | 1.290 at ff_hot |  |
| 2 | 104 | 2 6 23 | 18 | 129 | 7 | 5.988 at ss_hot, 1.5 uH, over | 1.478 at ff_hot | 125/1,4,15/12=1.243, 104/2,6,23/18=1.109 |
| 3 | 104 | 3 9 35 | 27 | 129 | 7 | 5.377 at ss_hot, 1.5 uH | 1.479 at ff_hot | 125/2,6,23/18=1.125, 104/3,9,35/27=0.996 |
