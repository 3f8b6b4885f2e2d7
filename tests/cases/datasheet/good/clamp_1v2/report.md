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

## Verilog-A view

build/clamp_1v2/clamp_1v2_va.spice holds the parameters of models/rc_clamp.va, fitted to the tables at tt and 27 C, so it is a typical-corner view. The devices' fits are of ln(ID) over the table's points above 1 pA/um, with VGS and VDS as magnitudes for a p-channel device; the capacitances' are of C, and the threshold's is a line over VDD through the trip runs.

| fit | points | window | rms | largest | bound |
|---|---|---|---|---|---|
| clamp ID table | 315 | all | 0.063 | 0.295 | rms 0.10, max 0.40 |
| last stage pull-up ID table | 264 | VGS from 0.72 V | 0.092 | 0.299 | rms 0.15, max 0.40 |
| last stage pull-down ID table | 231 | VGS from 0.72 V, VDS to 3.00 V | 0.031 | 0.221 | rms 0.10, max 0.40 |
| restorer ID table | 328 | all | 0.147 | 0.443 | rms 0.20, max 0.60 |
| timer capacitor unit C(v) table | 25 | all | - | 0.029 | max 0.05 |
| clamp gate C(v), AC runs of the schematic | 11 | all | - | 0.032 | max 0.05 |
| first stage threshold, trip runs of the schematic | 3 | all | - | 0.004 V | max 0.01 V |

Switching threshold of the trip runs: 0.383 V at VDD 0.72 V, 0.482 V at VDD 0.96 V, 0.568 V at VDD 1.2 V.

## Layout

Tiled by layout/tile.tcl from these counts.

| figure | tiled | limit |
|---|---|---|
| cell area, 66.46 um x 182.40 um with 4 clamp rows | 12122 um2 | at most 30000 um2 (area row) |
