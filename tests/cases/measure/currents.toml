# Current samples (ns, mA) for the charge_conserved hand cases of tests/test_measure.py
# Each sample is ngspice's current over the step that ends at its time point.

# 0, 2, 4, 0 mA: up to a peak and back to 0
[peak]
t_ns = [0, 1, 2, 3]
i_ma = [0, 2, 4, 0]

# 0, 2, 4, 6 mA: every step after the first carries a different non-zero current
[ramp]
t_ns = [0, 1, 2, 3]
i_ma = [0, 2, 4, 6]

# 2 mA throughout
[constant]
t_ns = [0, 1, 2, 3, 4]
i_ma = [2, 2, 2, 2, 2]

# three samples, for the windows that must be refused
[short]
t_ns = [0, 1, 2]
i_ma = [0, 1, 1]
