# clamp_1v2 sizing report

Written by bin/clampsize from spec/clamp_1v2.tcl and the device tables.

| value | chosen | set by |
|---|---|---|
| clamp | 3200 um x 0.15 um, 80 clamp_finger leaves | the least margin in closing run 3 |
| timer resistor | 3 res_segment (19.5 um x 0.35 um) | the leak against the threshold at fs_125 |
| timer capacitor | 50 cap_unit (5000 um2) | on-time at ff_125 with res low |
| inverter | 1 stage of 7 inv_unit | clamp gate charge at ss_125 |
| restorer | 1.0 um x 0.35 um | drive against the leak at ss_125 |

| figure | predicted | limit | where |
|---|---|---|---|
| peak VDD, hbm_2kv_peak_vdd | 3.400 V | at most 4.0 V | ss_hot, 1.5 uH, closing run 3 |
| on-time, model card R over temperature | 1.400 us | at least 1.0 us | ff_hot, closing run 3 |
| leaf cell area, without wiring and ring | 9744 um2 | at most 30000 um2 (area row) | leaves of layout/leaf |

## Closing runs

| round | clamp_finger | inv_unit | cap_unit |
|---|---|---|---|
| 1 | 80 | 7 | 50 |

## Layout

Tiled by layout/tile.tcl from these counts.

| figure | tiled | limit |
|---|---|---|
| cell area, 66.46 um x 182.40 um with 4 clamp rows | 12122 um2 | at most 30000 um2 (area row) |
