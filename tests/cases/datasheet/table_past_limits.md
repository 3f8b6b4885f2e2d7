| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply current in steady state at 1.2 V, -40 to 125 C | at most 5 | 0.5 | uA | ff_cold temp=125 | 0.0002 | 0.5 | met |
| peak VDD under a 2 kV HBM pulse (100 pF, 1.5 kOhm) | at most 4 | 4.001 | V | ss_hot hbm_kv=2 | 2.1 | 3.3 | met |
| clamp on-time after a 10 ns supply step | at least 1 | 0.999 | us | ff_cold | 1.5 | 2.6 | met |
| clamp on-time over 30 mismatch samples | at least 1 | 1.88 | us | tt sample 2 | 1.88 | 2.02 | met |
| peak clamp current during a 100 us power-up ramp | at most 1 | 0.0014 | mA | ff_hot | 0.0005 | 0.0014 | met |
| timer node with 1 uA added across the timer capacitor, at least VDD - 0.1 V | at least 1.1 | 1.19 | V | ss_hot | 1.19 | 1.194 | met |
| cell area, at most 0.03 mm2 | at most 30000 | 12122 | um2 | the bounding box of clamp_1v2 | 12122 | 12122 | met |
| supply current in steady state at tt, 27 C | at most 1 | 0.0007 | uA | tt | 0.0007 | 0.0007 | met (stretch) |
| peak VDD under a 4 kV HBM pulse | at most 4.5 | 3.8 | V | ss_hot hbm_kv=4 | 2.4 | 3.8 | met (stretch) |
| sigma of the timer inverter switching threshold over 30 mismatch samples | at most 0.03 | 0.001 | V | tt, sigma of 3 samples | 0.001 | 0.001 | met (stretch) |
