| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| top-device share of the stack width at the stack current maximum, sweep 0.20 to 0.80 in steps of 0.05 | at least 0.45, at most 0.55 | 0.5 |  | tt | 0.5 | 0.5 | met |
| stack current at a top share of 0.20, below the maximum | at least 10 | 43.838 | % | ss_cold | 43.838 | 45.14 | met |
| stack current at a top share of 0.80, below the maximum | at least 10 | 40.597 | % | ss_cold | 40.597 | 41.899 | met |
| Nbias over VDD in steady state | at least 0.45, at most 0.55 | 0.50033 |  | ss_hot | 0.50004 | 0.50033 | met |
| largest gate-source or gate-drain voltage of any device in steady state, 1.8 V devices plus 10% | at most 1.98 | 1.6639 | V | ff_hot | 1.6507 | 1.6639 | met |
| supply current in steady state at 3.3 V | at most 5 | 1.6012 | uA | ff_hot | 1.1572 | 1.6012 | met (stretch) |
| peak VDD under a 2 kV HBM pulse | at most 6 | 6.8989 | V | ss_hot hbm_kv=2 | 4.2353 | 6.8989 | missed (stretch) |
| clamp on-time after a 10 ns supply step | at least 1 | 1.6974 | us | ff_cold | 1.6974 | 2.9382 | met (stretch) |
| peak supply current during a 100 us power-up, which bounds the stack current from above; the specification sets no limit | no limit | 0.0020919 | mA | tt | 0.0019334 | 0.0024863 | measured (stretch) |
