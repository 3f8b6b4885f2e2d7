# clamp_1v2 Monte Carlo with device mismatch
