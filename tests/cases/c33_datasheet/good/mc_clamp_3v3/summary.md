# clamp_3v3 Monte Carlo with device mismatch

Extracted netlist (parasitics rc), tt, 27 C, VDD 3.3 V, res and cap nominal; 30 samples, seed 1000 + sample.

| figure | count | mean | sigma | least (sample) | greatest (sample) | specification | met |
|---|---|---|---|---|---|---|---|
| step.on_time_us | 30 | 1.9739 | 0.018 | 1.9322 (20) | 2.0022 (5) | every sample at least 1.0 us (on_time_mismatch) | yes |
| trip.threshold_v | 30 | 1.5436 | 0.00118 | 1.5404 (25) | 1.5453 (23) | no row | - |
