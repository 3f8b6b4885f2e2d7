# clamp_3v3 sizing report

Written by bin/clampsize from spec/clamp_3v3.tcl and the device tables. The engine's closing runs simulate the schematic with 0.123 ohm of bus in series; they are not a sign-off.

| value | chosen | set by |
|---|---|---|
| clamp | 4080 um x 0.5 um, 102 hv_clamp_finger leaves | first 102 leaves from the drive at ss_125 for hbm_4kv_peak_vdd at 1.5 uH (2.595 A), then hbm_4kv_peak_vdd at ss_hot, 1.5 uH, the least margin in closing run 1 |
| timer resistor | 11 res_segment (71.5 um x 0.35 um), 713 kOhm at res high and -40 C | 2.00 uA of leak (the specification's 1.0 uA times 2.0) across the capacitor against the 1.667 V threshold at fs_125 |
| timer capacitor | 12 hv_cap_unit (2400 um2) | on-time at ff_125 with res low, then the closing runs |
| inverter | 1 stage of 11 hv_inv_unit: pfet 110 um x 0.5 um, nfet 55 um x 0.5 um | clamp gate charge at ss_125, then kept or grown with the clamp in the closing runs, whichever gave the lower peak |
| restorer | 1.0 um x 1.0 um | drive against the leak at ss_125 |

| figure | predicted | limit | where |
|---|---|---|---|
| HBM peak current into a short, closed form | 1.221 A at 17.9 ns | | hbm_2kv_peak_vdd, 2.0 kV, 7.5 uH |
| HBM peak current into a short, closed form | 1.297 A at 5.1 ns | | hbm_2kv_peak_vdd, 2.0 kV, 1.5 uH |
| HBM peak current into a short, closed form | 2.441 A at 17.9 ns | | hbm_4kv_peak_vdd, 4.0 kV, 7.5 uH |
| HBM peak current into a short, closed form | 2.595 A at 5.1 ns | | hbm_4kv_peak_vdd, 4.0 kV, 1.5 uH |
| peak VDD, hbm_2kv_peak_vdd | 4.602 V | at most 6.0 V, the engine's target 5.400 V | ss_hot, 1.5 uH, closing run 1 |
| peak VDD, hbm_4kv_peak_vdd | 6.274 V | at most 7.0 V, the engine's target 6.300 V | ss_hot, 1.5 uH, closing run 1 |
| on-time, model card R over temperature | 1.370 us | at least 1.0 us | ff_hot, closing run 1 |
| standby current, worst of the tables' corners | 2.311 uA | at most 5.0 uA, the engine's target 2.50 uA | sf_125, tables |
| timer drop with 2.00 uA of leak, no restorer | 1.426 V | below 1.633 V | res high, -40 C |
| restorer current at 0.10 V drop | 5.00 uA | at least 1.0 uA | ss_125 |
| leaf cell area, without wiring and ring | 8314 um2 | at most 30000 um2 (area row) | leaves of layout/leaf |

## HBM rows at the closing corners

Peak VDD in V of closing run 1, with the peak of the timer node during the pulse in brackets. The engine's target is the limit times 0.9.

| HBM row | limit | ss_hot, 7.5 uH | ss_hot, 1.5 uH | ff_hot, 7.5 uH | ff_hot, 1.5 uH | ff_cold, 7.5 uH | ff_cold, 1.5 uH |
|---|---|---|---|---|---|---|---|
| hbm_2kv_peak_vdd (2.0 kV) | 6.0 V | 3.679 (0.307) | 4.602 (0.307) | 3.486 (0.340) | 4.016 (0.340) | 3.283 (0.376) | 3.942 (0.376) |
| hbm_4kv_peak_vdd (4.0 kV) | 7.0 V | 6.008 (0.434) | 6.274 (0.431) | 5.796 (0.479) | 6.068 (0.479) | 4.757 (0.504) | 4.986 (0.504) |

## Closing runs

Each row's worst peak over the closing corners and edges, and the shortest on-time, of the sizing kept in each round. After a round that misses a peak, the clamp is grown once with the last stage as it was and once with the stage grown too, and the sizing with the lower peak ratio of its binding row is kept; the tried column gives both as clamp_finger/inv_unit=ratio.

| round | clamp_finger | inv_unit | cap_unit | hbm_2kv_peak_vdd (V) | hbm_4kv_peak_vdd (V) | on-time (us) | tried |
|---|---|---|---|---|---|---|---|
| 1 | 102 | 11 | 12 | 4.602 at ss_hot, 1.5 uH | 6.274 at ss_hot, 1.5 uH | 1.370 at ff_hot |  |

## Layout

Tiled by layout/floorplan/clamp_3v3.tcl from these counts.

| figure | tiled | limit |
|---|---|---|
| cell area, 103.90 um x 111.40 um with 4 clamp rows | 11574 um2 | at most 30000 um2 (area row) |
