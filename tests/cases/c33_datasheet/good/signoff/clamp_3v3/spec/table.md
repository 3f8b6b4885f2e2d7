| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current in steady state at 3.3 V, -40 to 125 C | at most 5 | 1.0381 | uA | ff_cold temp=125 | 0.00074698 | 1.0381 | met |
| peak VDD under a 2 kV HBM pulse (100 pF, 1.5 kOhm) | at most 6 | 4.897 | V | ss_hot hbm_kv=2 | 3.1985 | 4.897 | met |
| clamp on-time after a 10 ns supply step | at least 1 | 1.6299 | us | ff_cold | 1.6299 | 2.3954 | met |
| clamp on-time over 30 mismatch samples | at least 1 | 1.9122 | us | tt sample 21 | 1.9122 | 2.0122 | met |
| peak clamp current during a 100 us power-up ramp | at most 1 | 0.0013753 | mA | ff_hot | 0.00045808 | 0.0013753 | met |
| timer node with 1 uA added across the timer capacitor, at least VDD - 0.1 V | at least 3.2 | 3.2803 | V | ss_hot | 3.2803 | 3.2888 | met |
| cell area, at most 0.03 mm2 | at most 30000 | 11574 | um2 | the bounding box of clamp_3v3 | 11574 | 11574 | met |
| supply current in steady state at tt, 27 C | at most 1 | 0.0033585 | uA | tt | 0.0033585 | 0.0033585 | met (stretch) |
| peak VDD under a 4 kV HBM pulse | at most 7 | 6.1531 | V | ss_hot hbm_kv=4 | 4.6696 | 6.1531 | met (stretch) |
