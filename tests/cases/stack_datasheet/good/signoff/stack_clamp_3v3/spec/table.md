| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| top-device share of the stack width at the stack current maximum, sweep 0.20 to 0.80 in steps of 0.05 | at least 0.45, at most 0.55 | 0.5 |  | tt | 0.5 | 0.5 | met on the schematic |
| stack current at a top share of 0.20, below the maximum | at least 10 | 44.088 | % | ss_cold | 44.088 | 45.433 | met on the schematic |
| stack current at a top share of 0.80, below the maximum | at least 10 | 40.901 | % | ss_cold | 40.901 | 42.255 | met on the schematic |
| Nbias over VDD in steady state | at least 0.45, at most 0.55 | 0.50021 |  | ff_cold | 0.49987 | 0.50021 | met on the schematic |
| largest gate-source or gate-drain voltage of any device in steady state, 1.8 V devices plus 10% | at most 1.98 | 1.6588 | V | ff_hot | 1.6507 | 1.6588 | met on the schematic |
| supply current in steady state at 3.3 V | at most 5 | 1.5942 | uA | ff_hot | 1.1579 | 1.5942 | met on the schematic (stretch) |
| peak VDD under a 2 kV HBM pulse | at most 6 | 5.3452 | V | ss_hot hbm_kv=2 | 3.9204 | 5.3452 | met on the schematic (stretch) |
| clamp on-time after a 10 ns supply step | at least 1 | 1.4327 | us | ff_cold | 1.4327 | 2.6091 | met on the schematic (stretch) |
| peak supply current during a 100 us power-up, which bounds the stack current from above; the specification sets no limit | no limit | 0.0020306 | mA | tt | 0.0018007 | 0.0023065 | measured on the schematic (stretch) |
