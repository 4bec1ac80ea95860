# Pairs of step-study runs (coarse, fine: points "slew,load" -> the four tables, ns) for stepstudy.worst_deviation; read by tests/test_stepstudy.py, which works out each ratio by hand
# share bound: 0.5% of |fine| or 0.2 ps, the larger; ratio = |coarse - fine| / bound

# 0.5% is the larger (fine 1 ns: 5 ps against 0.2 ps)
[pct_inside]        # 4.9 ps / 5 ps = 0.98
coarse."0.17,3" = {cell_rise = 1.0049, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
fine."0.17,3" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}

[pct_past]          # 5.1 ps / 5 ps = 1.02
coarse."0.17,3" = {cell_rise = 1.0051, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
fine."0.17,3" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}

# the bound is 0.5% of the finer run's value: 4.98 ps against 0.5% of 0.99502 ns (4.9751 ps)
[pct_of_fine_past]  # 4.98 / 4.9751 = 1.000985
coarse."0.17,3" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
fine."0.17,3" = {cell_rise = 0.99502, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}

[pct_of_fine_inside]  # the same two values swapped: 4.98 / 5 = 0.996
coarse."0.17,3" = {cell_rise = 0.99502, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
fine."0.17,3" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}

# 0.2 ps is the larger (fine 20 ps: 0.5% is 0.1 ps)
[ps_inside]         # 0.19 ps / 0.2 ps = 0.95 (by 0.5% alone 1.9)
coarse."0.48,0.096" = {cell_rise = 0.02019, cell_fall = 0.03, rise_transition = 0.025, fall_transition = 0.015}
fine."0.48,0.096" = {cell_rise = 0.02, cell_fall = 0.03, rise_transition = 0.025, fall_transition = 0.015}

[ps_past]           # 0.21 ps / 0.2 ps = 1.05
coarse."0.48,0.096" = {cell_rise = 0.02021, cell_fall = 0.03, rise_transition = 0.025, fall_transition = 0.015}
fine."0.48,0.096" = {cell_rise = 0.02, cell_fall = 0.03, rise_transition = 0.025, fall_transition = 0.015}

# unequal deviations; points are compared in the order of their keys, "0.17,1" first
[first_point_worse]   # 0.17,1: 4 ps / 5 ps = 0.8; 0.17,3: 5 ps / 10 ps = 0.5
coarse."0.17,1" = {cell_rise = 1.004, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
coarse."0.17,3" = {cell_rise = 2.005, cell_fall = 1.6, rise_transition = 1.2, fall_transition = 1.0}
fine."0.17,1" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
fine."0.17,3" = {cell_rise = 2.0, cell_fall = 1.6, rise_transition = 1.2, fall_transition = 1.0}

[second_point_worse]  # 0.17,1: 2.5 ps / 5 ps = 0.5; 0.17,3: 8 ps / 10 ps = 0.8
coarse."0.17,1" = {cell_rise = 1.0025, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
coarse."0.17,3" = {cell_rise = 2.008, cell_fall = 1.6, rise_transition = 1.2, fall_transition = 1.0}
fine."0.17,1" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
fine."0.17,3" = {cell_rise = 2.0, cell_fall = 1.6, rise_transition = 1.2, fall_transition = 1.0}

# across tables of one point, compared in the order cell_rise, cell_fall, rise_transition, fall_transition
[first_table_worse]   # cell_rise 4 ps / 5 ps = 0.8; fall_transition 1.5 ps / 2.5 ps = 0.6
coarse."0.17,3" = {cell_rise = 1.004, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5015}
fine."0.17,3" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}

[later_table_worse]   # cell_rise 2 ps / 5 ps = 0.4; fall_transition 2 ps / 2.5 ps = 0.8
coarse."0.17,3" = {cell_rise = 1.002, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.502}
fine."0.17,3" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}

# inputs that must be refused (StudyError)
[point_missing_in_fine]
coarse."0.17,1" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
coarse."0.17,3" = {cell_rise = 2.0, cell_fall = 1.6, rise_transition = 1.2, fall_transition = 1.0}
fine."0.17,1" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}

[point_missing_in_coarse]
coarse."0.17,1" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
fine."0.17,1" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
fine."0.17,3" = {cell_rise = 2.0, cell_fall = 1.6, rise_transition = 1.2, fall_transition = 1.0}

[table_missing]       # no fall_transition in the coarse run
coarse."0.17,3" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6}
fine."0.17,3" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}

[garbled_value]       # a cell_fall that is no number
coarse."0.17,3" = {cell_rise = 1.0, cell_fall = "0.8x", rise_transition = 0.6, fall_transition = 0.5}
fine."0.17,3" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}

[nan_value]           # a cell_fall that is not a number, after a cell_rise that agrees
coarse."0.17,3" = {cell_rise = 1.0, cell_fall = nan, rise_transition = 0.6, fall_transition = 0.5}
fine."0.17,3" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}

[bool_value]          # a cell_fall that is a boolean, against 1 ns
coarse."0.17,3" = {cell_rise = 1.0, cell_fall = true, rise_transition = 0.6, fall_transition = 0.5}
fine."0.17,3" = {cell_rise = 1.0, cell_fall = 1.0, rise_transition = 0.6, fall_transition = 0.5}

[empty_runs]
coarse = {}
fine = {}

[empty_coarse_run]
coarse = {}
fine."0.17,3" = {cell_rise = 1.0, cell_fall = 0.8, rise_transition = 0.6, fall_transition = 0.5}
