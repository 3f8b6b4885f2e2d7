# clamp_1v2: Verilog-A view against the schematic

The step, ramp, leak and hbm benches of benches/clamp_1v2 ran at tt with res nom and cap nom, 27 C and a VDD of 1.2 V (from spec/clamp_1v2.tcl) on the schematic (build/clamp_1v2/clamp_1v2.spice) and on the Verilog-A view (build/clamp_1v2/clamp_1v2_va.spice), the hbm bench at 2 and 4 kV with both edges (7.5 and 1.5 uH). A figure is named run.figure, with the edge after an @. The difference is the model's value less the schematic's. The ramp current of both views is held under the ramp_clamp_current row of signoff/clamp_1v2.limits.toml. The timer peaks and the wall time of the 4 kV runs are shown for information and are not judged.

| figure | unit | schematic | model | difference | tolerance | verdict |
|---|---|---|---|---|---|---|
| step.on_time_us | us | 1.8738 | 1.7699 | -0.104 | within 10% (0.187 us) | pass |
| ramp.clamp_peak_ma | mA | 0.00048063 | 0.00048067 | +4e-08 | each at most 1 mA | pass |
| leak.timer_v | V | 1.1928 | 1.1933 | +0.00051 | within 20 mV | pass |
| hbm_2kv.vdd_peak_v@7.5uH | V | 2.5431 | 2.506 | -0.0371 | within 0.15 V | pass |
| hbm_2kv.vdd_peak_v@1.5uH | V | 3.0701 | 3.0984 | +0.0283 | within 0.15 V | pass |
| hbm_4kv.vdd_peak_v@7.5uH | V | 2.7356 | 2.7505 | +0.0149 | within 0.15 V | pass |
| hbm_4kv.vdd_peak_v@1.5uH | V | 3.3961 | 3.4015 | +0.00533 | within 0.15 V | pass |
| hbm_2kv.timer_peak_v@7.5uH | V | 0.31979 | 0.3256 | +0.0058 | - | info |
| hbm_2kv.timer_peak_v@1.5uH | V | 0.32184 | 0.32703 | +0.00519 | - | info |
| hbm_4kv.timer_peak_v@7.5uH | V | 0.35679 | 0.36429 | +0.0075 | - | info |
| hbm_4kv.timer_peak_v@1.5uH | V | 0.35996 | 0.36675 | +0.0068 | - | info |
| hbm_4kv.wall_s | s | 0.399 | 0.236 | -0.163 | - | info |

Result: `compare-va: PASS`
