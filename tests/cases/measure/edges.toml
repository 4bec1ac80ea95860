# Synthetic voltage waveforms (ns, V) for the crossing and edge hand cases of tests/test_measure.py
# Corner lists are [time ns, volts] points joined by straight lines; sample lists are the
# waveform itself, one value a time point.

# Time axis of the corner waveforms: 1 ps steps over 0..20 ns. Every corner falls on a
# sample, so interpolation between samples gives the hand values to rounding.
[axis]
step_ns = 0.001
stop_ns = 20.0

[swing]
in_v = 1.2     # core domain (vdd)
out_v = 3.3    # pad domain (iovdd)

# VIN_RISE, VOUT_RISE: input 0 -> 1.2 V over 1 ns from 1 ns; output 0 -> 3.3 V over 2 ns
# from 1.5 ns
[rise]
vin = [[0, 0], [1, 0], [2, 1.2], [20, 1.2]]
vout = [[0, 0], [1.5, 0], [3.5, 3.3], [20, 3.3]]

# VIN_FALL, VOUT_FALL: input 1.2 -> 0 V over 1 ns from 10 ns; output 3.3 -> 0 V over 0.4 ns
# from 10 ns, so the output crosses its 50% before the input does (negative delay)
[fall]
vin = [[0, 1.2], [10, 1.2], [11, 0], [20, 0]]
vout = [[0, 3.3], [10, 3.3], [10.4, 0], [20, 0]]

# VOUT_SHORT: the rising output stops at 2.96 V, just short of 90% of 3.3 V (2.97 V)
[rise_short_of_upper]
vout = [[0, 0], [1.5, 0], [3.5, 2.96], [20, 2.96]]

# samples: 0.6 V lies between the samples at 1 ns (0.4 V) and 2 ns (1.2 V)
[between_samples]
t_ns = [0, 1, 2]
v = [0, 0.4, 1.2]

# samples: two rising pulses through 0.6 V; slow_first has a 1 ns ramp (1..2 ns in v,
# 3..4 ns in v_later) before a 0.5 ns ramp (5..5.5 ns)
[slow_first]
t_ns = [0, 1, 2, 3, 4, 5, 5.5, 6]
v = [0, 0, 1.2, 0, 0, 0, 1.2, 1.2]
v_later = [0, 0, 0, 0, 1.2, 0, 1.2, 1.2]

# samples: the same two ramps the other way round, 0.5 ns (1..1.5 ns) before 1 ns (5..6 ns)
[fast_first]
t_ns = [0, 1, 1.5, 2, 3, 4, 5, 6]
v = [0, 0, 1.2, 0, 0, 0, 0, 1.2]
