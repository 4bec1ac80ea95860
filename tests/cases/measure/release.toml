# Driver-release waveforms (corner points: ns and V or mA) for the release hand cases of tests/test_measure.py
# A three-state driver holds the pad at 1 against a pull to 0; the enable falls 1.2 -> 0 V over
# 1..2 ns (its 50% point, 0.6 V, at 1.5 ns). The driver's own current (out of the pad pin) falls
# from 3 mA at 2 ns to 0 at 3 ns. The pad stays at 3 V until 2.5 ns, then falls at 1 V/ns to
# 0.5 V at 5 ns. The pin's current out is the driver's plus what the pad's own capacitance
# gives while the pad falls: with C_pad = 0.2 pF, 0.2 pF x 1 V/ns = 0.2 mA from 2.5 to 5 ns.

[axis]
stop_ns = 10.0
step_ns = 0.001

[enable]
v = [[0, 1.2], [1, 1.2], [2, 0.0], [10, 0.0]]

[pad]
v = [[0, 3.0], [2.5, 3.0], [5, 0.5], [10, 0.5]]

[driver]
i_ma = [[0, 3.0], [2, 3.0], [3, 0.0], [10, 0.0]]

[capacitance]
c_pad_pf = 0.2
c_load_pf = 1.0

# the driver falls to 0.303 mA (10.1% of 3 mA) and stays there
[driver_short_of_share]
i_ma = [[0, 3.0], [2, 3.0], [2.899, 0.303], [10, 0.303]]

# the driver falls to 0.297 mA (9.9% of 3 mA) and stays there
[driver_just_past_share]
i_ma = [[0, 3.0], [2, 3.0], [2.901, 0.297], [10, 0.297]]

# the driver lets go, then conducts again: 0 at 3 ns, back to 0.6 mA (20%) at 6 ns
[driver_rebound]
i_ma = [[0, 3.0], [2, 3.0], [3, 0.0], [4, 0.0], [6, 0.6], [10, 0.6]]

# as driver_rebound, but back to 0.297 mA (9.9%) only
[driver_rebound_below_share]
i_ma = [[0, 3.0], [2, 3.0], [3, 0.0], [4, 0.0], [6, 0.297], [10, 0.297]]
